Transistor ring creeps for hundreds of nanoseconds
==================================================

Cause
-----

The transistor run of the loop bench closes the loop for six periods from the settling run's
vctrl and then measures ten periods. At ff the first measured error lay 0.64 ps from the error
the window settles to, but at tt it lay 6.16 ps away and at ss 12.16 ps, with the errors still
moving by 0.4 to 1.6 ps a period (tt: -4.1, -3.3, -2.7 ... -0.5 ps). The loop itself answers a
step at about half a period's decay, so the tail is not the loop gain.

A free-running ring alone (ring, refbuf, tapbuf, divider and output buffer into 0.2 pF, as
the model's ring measurement holds them, band 11 at 0.9155 V, tt) shows the same creep from
the operating point: its cycle falls from 1659.4 ps at 60 ns to 1657.9 ps at 400 ns, 18 ps
over twelve cycles. The creep is not numerical (1656.6 to 1655.1 ps with the largest time
step cut from 25 to 5 ps), and it stays with the divider and output buffer replaced by their
loads (1656.9 to 1655.5 ps) and with refbuf removed (1659.5 to 1657.9 ps). The averages of the
starving taps, vbias, ibias, pbias and nbias stay within 0.1 mV over the run, and the band
plates' averages show no trend under their 5 mV ripple. The node that carries the creep was
not found. These runs were made outside the project's benches.

Fix
---

The node is the floating plate of every off band capacitor. Its switch is an nfet to ground,
so the plate has no DC path but the switch's leakage, and at the operating point it sits at
ground. A stage that starts high then swings its off plates to about -0.43 V when it first
falls, and the switch conducts in reverse until the plate's lowest point has risen to where its
subthreshold current balances the leakage. That clamp fades over microseconds, and while it
conducts it adds part of the off capacitance to the node.

A free-running extracted ring at tt (band 11, vctrl 0.9155 V, the ring bench's loads, run
outside the project's benches in ``build/creep``) shows it. Twelve cycles took 18840.5,
18835.0, 18832.3, 18830.7 and 18829.5 ps at 60, 150, 250, 350 and 450 ns with the plates of n1
and n3 at ground from the operating point, the lowest plate voltage rising from -0.43 to
-0.33 V. With those plates started at 1.67 V they took 18782.5, 18781.1, 18781.1, 18781.1 and
18781.0 ps, and the plate never fell below 0.11 V.

Every transistor deck of the model and loop benches now starts each band plate of the ring and
of refbuf's copies at the supply (``plate_conditions`` in ``model/spice.py``), which keeps it
above ground from the first cycle, as a ring that has run for long leaves it. The ring bench
still starts from the operating point and steps through the bands in one run, so its
frequencies carry the clamp of their first nanoseconds (about 0.3 % slow at tt).

With the plates started at the supply, the loop bench's transistor run (``signoff sim`` of the
loop bench at tt and ss, ``build/plate_loop``, extracted ring, six lead periods) no longer
creeps. Its errors settle to 0.5 ps at tt and 1.2 ps at ss and stay there to 0.1 and 0.3 ps.
What remained ahead of the window is the loop's own convergence from the run's restart (first
errors -223.8 ps at tt and -324.3 ps at ss, falling by about 0.35 and 0.55 a period), so the
window's first error still lay 5.52 ps (tt) and 36.56 ps (ss) from its settled error. The run
now gives the loop eleven periods before the window, where those errors were -0.3 ps at tt and
-0.8 ps at ss in the same runs. The model's agreement on the step in those runs was 8.3 % at
tt and 13.44 % at ss, against 21.37 % at ss before.
