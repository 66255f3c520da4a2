Idle mux input delays the injected edge
=======================================

The first mux stage fed both of its paths from one shared pair of starving devices. In lock
the idle input switches at the same moment as the selected one (n4 rises with ref when ref
is injected), and its data device then connects its own stack node to the shared starving
node. On the schematic at ss (1.71 V, 125 C), band 10 and vctrl 0.85 V, n0 fell 290.6 ps
after n4 in a free-running cycle with ref static, but 307.2 ps after the selected edge
whenever the other input switched with it. The injected cycle was therefore 17 ps longer
than a natural one, a fixed error that the loop trim does not see and that goes straight
into the reference spur.

The fix gives each mux path its own starving pfet and nfet, so the idle path only moves its
own isolated nodes. With the final sizing the same check gives 318.4 ps and 317.7 ps with
the idle input static and switching. The smaller charge reservoir on each path slows the
rising edge of n0, so the mux starving pfets are 1.2 times the stage starving pfet. With the
tap buffer's first nfet at w=0.45, the ring testbench reads a clock duty cycle of 50.0 % at
ss and 51.5 % at ff in the band nearest 600 MHz.

The failing run was a transient of the ring with its tap buffer, reference buffer and gate
loads on the schematic at ss, first free running, then driven through the reference path at
the ring's own period, then free running with the reference edges placed on the n4 edges.
