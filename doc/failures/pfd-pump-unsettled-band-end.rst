Pump bench timed its band's high end before the bias settled
============================================================

Cause
-----

``bench/pfd_pump.sp`` chooses the band and finds v600 before it measures the static error. It
stepped the ring's vctrl from 0.5 to 1.2 V and timed the high end 3 ns later, while the
starving bias was still following the step (time constant near 4.4 ns at tt and 7 ns at ss).
The high end read 532 to 577 MHz at tt where the settled band runs at 618 to 654 MHz, so every
tt sample moved up one band and v600 sat at or within 7 mV of the 1.2 V end of the window. A
v600 beyond the second band was also clamped to 1.2 V without a word.

Fix
---

The high end is timed 25 ns after its step, and a v600 that the band does not reach fails the
run. The worst static error moved from 11.43 to 10.30 ps at ss and from 2.37 to 2.64 ps at tt
(``signoff sim signoff/thalm.toml pfd_pump`` at tt, ss and ff with 10 samples, before and after;
``doc/loop_time_step.rst``, section "Detector and pump bench").

The bench's band estimate interpolates geometrically between bands 0 and 15, while the bank
is closer to linear in period, so at tt it picks band 9, where the logic's search picks 11, and
v600 comes out between 0.92 and 1.13 V rather than near mid-window. This is listed in
``signoff/pending``.
