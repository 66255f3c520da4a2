Behavioural divider released at once
====================================

The transistor divider retimes its release on clk's rising edge, which follows the rising
edge of ref_in by about 1 ns while the ring waits at the mux. The settling run's behavioural
divider took rst_n as an asynchronous reset. Once the logic raised rst_n on the falling edge
of ref_in, the behavioural divider counted the falling clk edge that the same edge of ref_in
makes through refbuf and the mux. In the co-simulated run at tt, rst_n rose at 350.1 ns and
sel fell at 350.95 ns, a period ahead of the injection that the transistor divider would have
made at 370 ns. The run still locked, because every later period was the same, but its first
periods no longer matched the transistor divider's.

The behavioural divider now resets at once and releases on the next rising clk edge, as the
transistor divider does. In the run after the fix at tt, sel stays high from 320.2 ns until
the injection at 370.9 ns.

The runs were ``signoff sim signoff/thalm.toml loop --corner tt`` on the schematic, in
``build/loop_rel_tt`` (before) and ``build/loop_b_tt`` (after).
