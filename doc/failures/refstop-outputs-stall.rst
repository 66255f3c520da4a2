Outputs stop while a stuck reference is being detected
======================================================

Cause
-----

``bench/refstop.sp`` drives a stand-in for n4 that keeps running when the reference stops, so
the next feedback edge sets DN and the pulse bound sets the missed-reference latch within a
period (about 21 ns). In the whole top on transistors with the logic co-simulated, at tt, ref
stays high when ref_in is stuck low, and with injection still on the ring waits at the mux.
No natural edge reaches the detector, so the latch never fires. refdet's timer sets ref_lost
50.3 ns after the last reference edge, and clk600 stops for 33.3 ns and clk200 for 36.6 ns
before injection goes off and the ring runs free on the held vctrl.

Fix
---

None yet. vctrl moves less than the block bench shows (-8.1 mV against 32 mV), because no
bounded pulse reaches the pump, but the outputs do not keep clocking through the first
50 ns of a loss. Taking injection off as soon as the mux has waited longer than a ring period
would keep them running; that change to the ring's select path has not been designed. The
item stays in ``signoff/pending`` under ``logic_recoveries``.
