Loop run released the divider after the edge it retimes onto
============================================================

The transistor run starts from the settled vctrl and enables the detector one period after
the restart's first natural edge, so that its first compared period follows a whole
undisturbed one. At tt its first error was still -228.6 ps, and the periods before the
reference step were recovering from that pulse.

The bench raised rst_n 3 ns after the falling edge of ref, while clk was high and static.
The divider retimes its release onto the next rising clk edge, which in reset is the edge
that the falling ref makes through the waiting ring. That edge had already passed, so the
release waited a whole reference period, and the ring started one period later than the
bench assumed. The detector's first pair then closed the ring's first period after its
wait at the mux, which is short.

The bench now raises inj_en in the low half of ref one period earlier, and rst_n 1 ns ahead
of the falling edge of ref, while clk is low and static. The logic then raised rst_n on the
rising edge of ref_in, ahead of the same falling edge of ref by refbuf's delay. It now raises
it half a period earlier, on the falling edge of ref_in (design review Y1), which lands in the
same static stretch of clk. At tt the
first error of the transistor run is now -31.3 ps, the difference between the behavioural
and the transistor ring at the handed-on vctrl, and it decays before the step.

The runs were ``python3 bench/loop.py loop --corner tt`` with the tt fit, in
``build/dev_loop1`` (late release) and ``build/dev_loop2`` (after the fix), on the schematic.
