Arbiter capture delay spreads beyond 150 to 250 ps
===================================================

Cause
-----

The capture clock is the AND of both requests followed by a short inverter
chain. Gate delay alone varies 1.8:1 between ss (1.71 V, 125 C) and ff
(1.89 V, -40 C), while the 150 to 250 ps window allows 1.67:1. With one
delay inverter the capture comes 160 ps after the later edge at tt, 217 ps
at ss and 121 ps at ff. With a 0.3 um long inverter it was 296 ps at ss and
167 ps at ff.

Fix
---

None yet. The short chain is kept because the upper bound is the hard one:
fbgate falls with sel about 300 ps after its edge, and a feedback grant is lost
after that. The arbiter follows the sign at every corner for feedback 20 ps
and 60 ps early and late, so the 121 ps at ff only cuts the resolution margin.
A delay that tracks sel (for example one starved from vbias) would need a port
that the arbiter does not have.

Run
---

`signoff sim signoff/thalm.toml arbiter --corner ss|tt|ff`, figure
`capture_delay_ps`.
