Co-simulated logic ran ahead of XSPICE at ff
============================================

With the logic launching rst_n from the falling edge of ref_in, the co-simulated settling run
at ff saw one gated reference edge where 15 were expected, and the loop bench stopped. tt and
ss locked. The run printed "XSPICE time is behind vtime" at 380 ns, where cmp_en rises, and the
behavioural divider's sel fell at 320.67 ns while its reset was held. The same deck run with
ngspice's default start-up file locked, and the failure came back only with the sign-off's
start-up file (``ngbehavior=hsa``), so it is a matter of how ngspice steps, not of the logic.

The d_cosim output delay was 10 ps. With 100 ps the run failed the same way, and with 1 ps it
locked with twelve cycles in every period and printed no such message. The run of the logic
as it was before, with the behavioural divider's new release, also failed at ff with 10 ps.
The loop bench now gives d_cosim an output delay of 1 ps. The kit buffers between the logic
and the top still give every control its real edge.

The cause inside ngspice was not found. The failing run was ``signoff sim signoff/thalm.toml
loop --corner ff`` on the schematic (``build/loop_b_ff``), and the settling deck from it was
rerun by hand with each delay under the sign-off's start-up file.
