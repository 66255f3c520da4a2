Early capture window short of 400 ps
====================================

The first divider launched sel from a flop on the rising clk edge before each injection,
followed by a NOR. On the capture bench at tt this took sel high 162 ps after that clk edge,
and a reference more than about 200 ps early was only partly injected. The architecture
budgets 400 ps at ss.

Two things were found. The flop and its output gate cost about 160 ps at tt. More
important, the rising clk edge before an injection reaches the divider only about 360 ps
before the natural n4 edge, not the 606 ps that the budget assumed. The tap buffer adds
about 205 ps on the slow rising edge of n0, and the four stages from n0 to n4 take only
part of the half period, because the mux stage is the slowest of the five.

sel is now a clock gate. A flop on the falling clk edge arms it half a cycle ahead, and
clk then reaches sel through an AOI gate and an inverter. This cut the rise delay to
136 ps at tt and 171 ps at ss with the real mux and fbgate load. The window is now 225 ps
at tt, 112 ps at ss and 323 ps at ff, so the 400 ps budget is still not met. The window is
bounded by the time from the rising clk edge to the natural n4 edge, which the divider
can't change. Closing the gap needs an earlier timing source for sel than the tapped n0,
a faster tap buffer, or a mux stage that takes a smaller share of the half period.

Shown by bench/capture.sp, run by hand on the schematic at tt (1.8 V, 25 C), first with
the flop and then with the clock gate, and with the clock gate at ss (1.71 V, 125 C) and
ff (1.89 V, -40 C).
