Mux pull-up skews the ring duty cycle
=====================================

The first mux stage stopped the ring with a pfet in series with its pull-up, so the pull-up
was four devices high (enable, starving, data and select) against three in the pull-down. On
the schematic at tt, band 10 and vctrl 0.85 V, n0 rose 323 ps after n4 fell but fell only
163 ps after n4 rose, and the tap buffer output had a duty cycle of 42 %. The divide-by-three
works on both clock edges, so such a clock would give a 200 MHz duty cycle near 47 %, outside
the 48 to 52 % limit of the specification.

The fix moves the enable into the mux's starving gate line. While en is high a transmission
gate passes pbias to the mux starving pfet, and while en is low a small pfet pulls that gate
to vdd and the existing nfet holds n0 low. The mux data and select pfets were also made 1.5
times the core pfet. The tap buffer output then had a duty cycle of 49.2 to 50.3 % at tt, ss
and ff in the same transient.

The failing run was a transient of the ring with its tap buffer, reference buffer and gate
loads on the schematic at tt (1.8 V, 25 C), free running and then driven through the
reference path.
