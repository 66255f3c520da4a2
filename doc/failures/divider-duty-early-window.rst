Divider bench measured the duty while the bias settled
======================================================

Cause
-----

``bench/divider.sp`` measured both duty cycles from 20 ns after the ring was enabled, while the
ring's starving bias was still settling. At the slow and cold crossing the ring ran 2 % slow
there, and both duties read 0.10 to 0.16 % high, more than a tenth of their margins.

Fix
---

The duty is measured from 30 ns. The mean +/- 3 sigma of clk600 slow and cold moved from
47.67 to 47.57 %, and of div3 from 49.41 to 49.25 % (``signoff sim signoff/thalm.toml divider``
at the corners and crossings with 20 samples, before and after; ``doc/loop_time_step.rst``,
section "Divider bench, scan step and end of the duty run").
