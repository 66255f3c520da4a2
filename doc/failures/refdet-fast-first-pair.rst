Fast first pair after a restart reads as a lost reference
=========================================================

Cause
-----

Every detector pulse ends at the bound, whose window from the latch to the expiry is 346 ps
fast and hot at 1.71 V and 540 ps at tt. When the bound ends DN with UP still low, the
detector's miss pulse sets the missed-reference latch, and ref_lost opens the hold switch,
stops the pump and takes injection off. The first compared pair after a restart carries the
calibration residue (up to 300 ps) and the reconnection step (about 120 ps at ff), so its
feedback edge can lead by more than the bound. The bound then ends DN alone and the latch sets
although the reference never stopped. In the co-simulated settling run at ff, 1.71 V and
125 C the first pair was 690 ps fast, and the logic parked the loop in standby (design review,
finding Z3).

The pulse bound testbench shows the same with the latch as it was: a first pair after a
release with the feedback 700 ps early set ref_lost at tt, and 450 ps early already set it fast
and hot at 1.71 V.

Fix
---

refdet arms the latch from the second compared pair after a release. A master-slave stage
on the gated reference (refg) sets its master while refg is high and its slave when refg
falls, so the arm rises at the end of the first gated reference pulse after rst_n rises.
Both stages are cleared while rst_n is low. The latch's set stack passes miss only once the
arm is high, so a miss that lands near the first refg rise is ignored too. The bound still
ends the first pulse, and the timer (2 to 3 reference periods) still flags a reference that
stops before the first pair.

The arm loads refg with one minimum inverter. On its own that moved refg 4.1 ps behind fbg on
the rising edge at tt, half the path skew budget, so refdet also takes fbg and loads it with
an equal inverter. With both, the skew between the two gates moved by less than 0.05 ps, and
the path skew at tt by 0.09 ps.

A first pair beyond the bound still moves vctrl. While the bound's reset and the ramp's
precharge last, a late reference edge is lost, so the pair delivers one whole bounded DN
pulse. Only a reference edge after that recovery starts its own bounded UP pulse, and the
pair then nets close to zero. The recovery ends between 0.9 ns (ff) and 1.9 ns (slow and
cold) after the feedback edge, beyond the 700 ps late capture window, so a first pair that the
ring can capture and that is beyond the bound always delivers one bound.

========================  =====================  =====================  =====================
Move of vctrl (5 pF)      450 ps early           700 ps early           1200 ps early
========================  =====================  =====================  =====================
tt                        -13.9 mV               -23.7 mV               -1.0 mV
ss                        -16.0 mV               -29.3 mV               -30.0 mV
ff                        -12.8 mV               -19.5 mV               -0.1 mV
fast and hot at 1.71 V    -24.8 mV               -25.5 mV               -0.8 mV
slow and cold             -9.6 mV                -14.9 mV               -24.2 mV
========================  =====================  =====================  =====================

Runs
----

The failure was first seen in the co-simulated settling run at ff, 1.71 V and 125 C. The pulse
bound testbench now holds release cases with the feedback 450, 700 and 1200 ps early in the
first and in the second pair after a release. Run with the latch as it was, at tt and at ff,
1.71 V, 125 C, it flagged the first-pair cases as above. After the fix, ``signoff sim
signoff/thalm.toml pfd_bound`` at tt, ss and ff with their crossings met every row. A sweep of
the feedback lead from 300 to 1900 ps in the same testbench, at tt, ss, ff and both crossings,
placed the end of the recovery. The load on the gates was checked with both gates, the
detector, arbiter and lock window at tt, and with ``signoff sim signoff/thalm.toml paths
--corner tt``. The reference stop (``signoff sim bench/long.toml refstop --corner tt``) still
set ref_lost 21.4 ns after the last reference edge and cleared it at each restart.
