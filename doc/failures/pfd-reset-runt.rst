PFD reset pulse collapses when the delay resistor drives the latches
=====================================================================

Cause
-----

The first reset path fed the latch NAND gates straight from a poly resistor
after the reset NAND. The reset ends as soon as the latch flips, and the latch
flips as soon as the slow resistor node crosses one gate threshold, so the
output pulse depended on the race between thresholds. At ss (1.71 V, 125 C)
with a 6 um res_high_po resistor the UP pulse for a late reference was 37 ps
while the DN pulse for a late feedback was 204 ps.

Fix
---

Two inverters restore the edge after the resistor, so every latch input sees
one sharp reset edge. The reset NAND was also split into two stacks in swapped
input order. With the first input alone nearest the output, the pulse for a late
feedback edge was 44 ps longer than for a late reference edge at ss.

Run
---

Hand transient of `circuit/pfd.spice` behind two `gate` blocks at ss, ff and tt,
with ref leading by 300 ps, fb leading by 300 ps and both edges together, outputs
loaded with 8 fF each.
