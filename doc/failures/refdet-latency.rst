Lost reference still drains vctrl before the timer fires
========================================================

When ref stops, the next feedback edge sets DN in the PFD and nothing resets it. The pump then
sinks its full 150 uA into the 5 pF loop capacitor, which is 30 mV/ns, until ref_lost opens the
hold switch and disables the pump. The reference-loss timer fires 45 to 55 ns after the last ref
edge, so DN is on for 25 to 35 ns and vctrl falls to the bottom of the pump's output range
(about 0.06 V) before the hold opens. The refstop testbench printed vctrl_drift_mv of 753 and
755 (stuck low and stuck high) at tt, against a limit of 5 mV. The same happens for any
detector that sees only ref, because 5 mV on 5 pF allows only 167 ps of unmatched pump
current, shorter than the phase errors that the PFD must pass during acquisition.

No fix is possible inside the detector. The loss has to be handled at the loop level, for
example by re-applying the stored preset code while ref is lost (the preset DAC settles 5 pF
within a tap in 1 us) before the restart. The open item stays listed until the loop is changed.

The run that showed it was signoff sim of the refstop testbench at tt (1.8 V, 27 C), with the
pfd, pump, hold, cloop, bias, preset and refdet cells on transistors.
