Steering switches broke before they made
========================================

The first pump drove its switches straight from up, upb, dn and dnb. With complementary
edges the DN dump switch opened before the DN output switch closed. The DN cascode
then pulled its drain node down by about 0.2 V, and the output switch recharged it from
vctrl when it closed. At code 0 this gave -8.9 fC a reference period, about 59 ps of
static error.

Each switch now has its own skewed inverter (fast edge towards on, slow edge towards
off), so each pair makes before it breaks and the cascode drain nodes hold their
voltage through the steering edges.

Shown by a transient of bias, pump and hold with bench-driven up and dn pulses at tt,
vctrl held at 0.85 V.
