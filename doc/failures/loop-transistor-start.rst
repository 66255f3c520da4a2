Transistor run started far from its own lock point
==================================================

Cause
-----

The loop bench's transistor run started from the settling run's vctrl and spent eleven of its
periods converging before the measured window, because its first compared error was -224 ps
at tt and -324 ps at ss. That was read as the restart's alone. The restart bench shows two
parts. A ring released from the wait at the mux, with the loop open and vctrl held, gives
first errors of -311, -405 and -279 ps at tt, ss and ff at v600, then errors within 16 ps of
its settled error from the second period on. Its settled error at v600 is -93, -219 and
-69 ps, so the injected transistor ring locks 8 to 25 mV below v600. The settling run's
behavioural ring runs at 600 MHz at v600 and carries none of that offset, so its vctrl
(0.8161 V at tt, 0.8451 V at ss) lay 10 to 30 mV above the transistor loop's lock, and the
detector saw the restart's fast first period on top.

Fix
---

The loop bench now takes two open-loop restarts beside its characterisation, at v600 and near
the lock that the first one points to, and starts the transistor run where the line through
their settled errors meets the model's static error (0.80517, 0.81492 and 0.86096 V at tt, ss
and ff). The detector stays off for the first two periods after the release, so the restart's
fast periods never reach the pump. The transistor run no longer needs the settling run's
vctrl, so the two runs go side by side.

From that start the first compared errors were still -80.8, -38.0 and -72.1 ps, falling by
about half a period to within 1.2 ps of the settled error at the seventh pair. vctrl rises
by 6.5, 2.3 and 6.1 mV in the first 30 ns from the operating point with no detector pulse,
close to the hold switch's closing step at each corner (5.9, 0.9 and 7.0 mV), so seven
periods led the window instead of eleven.

The rise is that closing step. From the operating point refdet's timer capacitor sits at the
supply, because no reference edge has emptied it, so ref_ok is low and holds the hold switch
open through its gate although hold_n is high. The first reference edge (10.5 ns) empties the
timer, ref_ok rises and the switch closes onto vctrl. The transistor run now starts the timer
empty, as a running reference keeps it. In the same deck at tt, cut to 100 ns, vctrl then
stays within 5 uV of its start until the detector is enabled, against +5.7 mV before.

The open-loop figures are from the restart bench on the extracted ring, and the settling
vctrl from ``signoff sim`` of the loop bench at tt and ss before the change. The 100 ns runs
took the transistor deck of the clean-clone CI run at tt, once as it was and once with the
timer's initial condition.
