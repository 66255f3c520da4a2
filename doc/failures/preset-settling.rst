Preset DAC settles too slowly toward the top of the window
==========================================================

The first preset used a single resistor string (about 16 uA at typical) with tree switches of
nfet w=1 and pfet w=2. A step from code 0 to code 31 into the 5 pF loop capacitor left 22.7 mV
of error after 1 us at tt, against the half-tap limit of 11 mV. At ss (1.71 V, 125 C) it still
left 12.5 mV with tree switches of nfet w=3 and pfet w=8. Near the top taps the nfets carry
almost nothing because of body effect, so the pfets and the tap resistance of the string (about
26 kΩ at code 31 and tt) set the time constant, and the string dominates at ss.

Every unit of the string is now two resistors in parallel, which halves the tap resistance and
raises the string current to 31 uA at tt. The same step then leaves 0.4 mV at tt and 1.6 mV at
ss.

The runs that showed it were the preset testbench and a single-step deck with ngspice at tt
(1.8 V, 27 C) and ss (1.71 V, 125 C, high resistor and capacitor models).
