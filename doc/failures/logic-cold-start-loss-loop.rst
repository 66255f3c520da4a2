Cold start that keeps losing the reference searches the band without end
========================================================================

Cause
-----

A reference loss in CLOSE or SETTLE of a cold start parks the loop in STANDBY,
and because the logic is not calibrated yet, the return of the reference starts
a new band search. When the calibration leaves the ring more than the pump pulse
bound fast, the missed-reference latch fires again at the next closing restart,
so the search repeats without end and the logic never reports a failure. In the
model bench, a cold start whose every closing restart was 680 ps fast (bound
500 ps) lost the reference at the second pair twice and went through a third
band search and restart. No calibration failure was reported, and STATUS read
0x85 (locked in RUN) only because the bench stopped forcing the fast restart.

Fix
---

The sequencer counts reference losses in CLOSE and SETTLE of a cold start. The
second one ends the cold start in FAILED with STATUS bit 3 set. The count clears
when the trim search finishes, on a recalibration and when enable is cleared.
The missed-reference latch is also armed only from the second compared pair
after a release, so the first pair of a restart, which carries the whole
calibration residue and reconnection step, no longer counts as a loss.

Run
---

``python3 tb/run.py --params tests/cases/logic/lost_twice_fast.params`` with the
sequencer before the change (4 of 11 checks missed), and ``python3 tb/run.py``
after it (cases ``lost_twice`` and ``lost_twice_fast``).
