Standby droop sweep landed on a false operating point
=====================================================

Cause
-----

The first form of ``bench/hold.sp`` swept the held vctrl from 0.5 to 1.2 V in one DC sweep,
each point starting from the last one's solution. Under the sign-off's start-up file at ff
(1.89 V, -40 C) the point at 0.95 V converged on a solution with the guard buffer's output
at -11.8 V and 2.2 mA through the forcing source, so the bench read a droop of 5e7 mV. The
same deck run by hand at ff, and the sweep at tt and ss, gave currents of a few pA at every
point, so the circuit has no such state: ngspice accepted a point that gmin stepping had
left far from any solution.

Fix
---

Each vctrl is now its own operating point, started from node sets at that vctrl. The model's
droop (``model/droop.py``) leaves out a point whose guard lies outside the rails by more than
0.1 V and prints how many it left out, and the row ``standby_droop_points`` fails on any. In
the first clean-clone run with the planted fault the faulted circuit gave such a point at ff
(0.5 V, guard at -11.8 V whatever the node sets), and a run that refused it gave no droop at
ff, which sign-off counts as an error rather than as the fault caught.
On the schematic the worst droop over the window is -0.05 mV
at tt, 1.93 mV at ss and -0.06 mV at ff (``signoff sim`` of the hold bench at each corner
while it was built). With the hold switch's capacitor-side pfet
gated by hold_n (the planted fault), ss reads -190 mV and ff gives no figure, because the
faulted guard leaves the rails.
