Loop run stalls at a source breakpoint
======================================

The first whole-loop run with every block on transistors stopped at the second falling edge of ``ref_in`` (29.95 ns) with "timestep too small" and a timestep of 1e-23 s, while the ring was still waiting at the mux. The node that ngspice named changed from run to run (the hold_n source branch, then a device in the pump's buffer), and shunt resistors on every node did not help. The last accepted time point was 1.1e-22 s short of the pulse source's breakpoint, so the step needed to reach it was below the smallest step ngspice takes. Gear integration passed that edge at tt but not at ss.

The loop run now drives ``ref_in`` from a smooth source of about 140 ps edges (the hyperbolic tangent of a sine) and makes its control steps the same way, so the deck has no breakpoints. A run cut at 45 ns then passed the same edge at ss under trapezoidal integration. The runs that showed it were ``signoff sim signoff/thalm.toml loop`` at tt and ss and the same deck cut to 32 and 45 ns.
