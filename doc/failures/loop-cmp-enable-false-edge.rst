Detector enable gave refgate a false reference edge
===================================================

With the logic co-simulated in the settling run, the loop opened on a lost reference at
tt, ss and ff. Only two gated reference edges came where 21 were expected.

The logic raises cmp_en a clock-to-output delay after the rising edge of ref_in. refbuf
inverts ref_in through an input inverter and four starved stage copies, so ref is still
high for about 0.7 ns at tt when cmp_en arrives. refgate is an AND of ref and cmp_en, and
it passed the rising cmp_en as a reference edge. The detector's bound then ended a lone UP
and a lone DN pulse, and the missed-reference latch set.

The fix is a small block, cmpsync, between cmp_en and both gates. Its output rises only
while ref is low, holds while cmp_en is high and falls with cmp_en at once, so the logic's
timing is unchanged and the first compared edge is still the next reference edge. It adds
a minimum inverter to ref's load. With it, the co-simulated settling run at tt kept twelve
ring cycles in each of its 20 periods and settled to -1.9 ps.

The failing runs were the loop bench of the CI run at tt, ss and ff. The runs after the fix
were ``python3 bench/loop.py dev --corner tt --logic .`` with the ring, tapbuf and divider
behavioural (``build/dev_cosim``) and ``signoff sim signoff/thalm.toml loop --corner tt``,
both on the schematic.
