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

Not fixed. The transistor run gives the loop six periods before the measured window, which
settles ff, and the row ``settled_window`` stays pending at tt and ss with these figures. A
start of the transistor run from the state of a long ring-only run, which costs a tenth of the
whole deck a period, would remove it once the node is known.
