sel fell on top of the returning injected edge
==============================================

The first divider dropped sel through a flop on the falling clk edge, a NAND and a NOR,
which took sel low 330 ps after the injection edge at tt. That delay was chosen to keep sel
high past the natural n4 edge of a reference 400 ps early. On the capture bench the injected
edge came back to the mux as the falling edge of n4 only about 340 ps after that clk edge,
because tap buffer delay on the slow n0 edge (about 215 ps) already uses most of the four
stage delays between n0 and n4. With sel still high, n0 waited for sel instead of n4, which
lengthens the first ring cycle after every injection.

sel is now gated from clk, so it falls about 145 ps after the injection edge at tt. The
natural n4 edge of the earliest reference that is still captured arrives before the
injection edge reaches clk, so the shorter delay costs no capture range.

Shown by bench/capture.sp, run by hand on the schematic at tt (1.8 V, 25 C).
