Model's first wake error ahead of the transistors
=================================================

The wake bench (``bench/wake.py``, every block on transistors, the ring extracted, the logic
co-simulated, 0.46 us with the ring stopped) put the first error after the wake at -151.5,
-154.0 and -128.8 ps at tt, ss and ff, and the model fitted at the same corner at -199.8,
-167.6 and -192.2 ps: 48.3, 13.6 and 63.3 ps apart against the 25 ps of the row
``wake_model_first_error`` in ``bench/long.toml``.

Two causes were tried.

1. The band plates. The restart bench, which gives the model its first-period term, starts the
   band plates at the supply; the wake deck started them at ground. The wake deck was made to
   start them at the supply too and the three wakes were run again (``signoff sim
   bench/long.toml wake`` at tt, ss and ff, 24 December 2026). The first errors came back at
   -151.5, -154.0 and -128.9 ps, and the errors before the sleep were also unchanged: the
   plates forget their start while the ring runs for 500 ns ahead of the sleep. Not the cause.
2. The time of the close. In the wake at tt the starting edge comes at 1130.0 ns, the hold
   switch closes at 1140.1 ns and the first compared pair is at 1150.7 ns: the logic closes on
   the rising edge of ref_in between them, half a period into the first period. The model let
   the reconnection step (+5.9 mV at tt, +7.0 mV at ff) reach the ring from the starting edge,
   through the ring's lag alone, so it ran the whole first period about 6 mV faster than the
   transistors did for half of it. This was the cause of most of the gap.

Fix: the model's relock runs the first period's first half on the held vctrl, and the second
on the closed one through the lag (``CLOSE_SHARE`` in ``model/equations.py``; the logic's bench
takes the share from the time of the close). Measured again with ``--measure`` on the three
wake runs of cause 1, with the wake runs' own fits, the model's first errors are -171.9, -164.0
and -154.9 ps: 20.3, 10.0 and 26.0 ps from the transistors. ff still misses the row by 1.0 ps,
and the row stays in ``signoff/pending`` with three attempts. The restart bench stops the ring
for 40 ns and the wake for 0.46 us, and with plates that have no DC level the first period may
depend on that time; the held plates of the ring supply will let that be measured.
