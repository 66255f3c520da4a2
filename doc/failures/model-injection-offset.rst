Injection fit found no errors of both signs on the extracted ring
=================================================================

Cause
-----

The model's injection measurement runs the ring open at the vctrl that its tuning table gives
for 600 MHz and lengthens single reference periods by up to 150 ps either way. On the
schematic the ring's own error there stayed within 100 ps. On the extracted ring, with the
starving mirror at 1:16, it was -76 ps at tt, -110 ps at ff and about -235 ps at ss, so at ss
only two pairs fell within the fit's 150 ps and both were negative. The fit stopped the model
and loop benches at ss in the first CI run on the extracted ring.

Fix
---

A run whose errors do not straddle zero is run again once with every step moved by the
median error, which is the ring's own error because the steps are symmetric. The tests of
``centred_steps`` hold a ring that is early and one that is late.
