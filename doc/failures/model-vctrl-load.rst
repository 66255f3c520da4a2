Model's loop capacitance left out the blocks on vctrl
=====================================================

Cause
-----

The model moved vctrl by each pair's charge over ``cloop_f``, and ``cloop_f`` was the
loop capacitor alone, timed on a ramp. In the transistor run at ff the reference step of
60.6 ps moved vctrl by 2.01 mV (read from a short copy of the transistor deck with the step
at pair 3, 18 ns after the pulse), where the pump bench's charge for a 60 ps early feedback
edge at the run's trim, -10.1 fC, gives 2.26 mV on 4.470 pF. The model's first correction after
the step was 24.6 ps against the transistors' 20.0 ps, and ``model_agreement`` read 20.9 %.

Fix
---

``cloop_f`` is now every capacitance on vctrl, from the reactive current of a 1 MHz AC source
on vctrl with the whole top at its operating point (``measure_vctrl_load`` in
``model/blocks.py``): 5.250, 5.877 and 4.658 pF at tt, ss and ff, 3.4 to 4.2 % above the
loop capacitor alone. The starving bias of the ring and of refbuf's copy stages, the preset's
switch and the pump's output through the hold switch make up the difference.

What is left: with 4.658 pF the step above still reads as 9.37 fC, 93 % of the pump bench's
charge, and the following UP pulses of 19 and 9 ps as 86 to 89 %. That shortfall was not traced.

Run
---

``python3 model/run.py compare --fit FOLDER`` on copies of the clean-clone CI loop folders
with the new ``cloop_f``: 8.1, 12.6 and 16.5 % at tt, ss and ff against 11.6, 13.6 and 20.9 %.
``signoff sim signoff/thalm.toml loop --corner ff``, with the fit measuring the load itself:
15.9 %.
