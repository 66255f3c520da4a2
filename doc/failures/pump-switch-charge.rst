Switching charge left most of the trim range used
=================================================

With make-before-break drivers the pump still delivered net charge at zero offset. With
a stand-in detector of kit flip-flops the error at code 0 was -35 ps at tt and 0.88 V,
and the trim search ended at code -10 of -16. The balance depends on the width of the DN
switches against the UP switches and on the edges of the detector that drives them, and
it moved the other way once the project's detector replaced the stand-in: with 24 um DN
switches the untrimmed error was -22 ps at tt, and with mismatch two of the first samples
of the detector and pump bench ended the trim search at code -16.

The UP switches are now 4 um and the DN switches 12 um. Driven by the project's detector,
the error at code 0 is -5 ps at tt (0.88 V), +5 ps at ss (0.95 V) and -9 ps at ff
(0.86 V), which leaves the trim range for mismatch.

Shown by single transients of the detector and pump bench at code 0 (bias, gates,
detector, pump and hold, vctrl held), and by the detector and pump bench at tt with
mismatch samples 1 and 2 (untrimmed -41 ps and -49 ps, trim code -16).
