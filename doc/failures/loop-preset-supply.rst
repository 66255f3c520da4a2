Loop bench placed the preset taps at 1.8 V at every corner
==========================================================

At ss and ff the settling run lost a feedback edge in its first periods, and the loop bench
stopped on an error. The run at ss had started about +228 ps from lock, slow, where the
bench had predicted -285 ps, fast.

The preset string's taps are ratios of vdd, so at 1.71 V every tap is 5 % lower than at
1.8 V and at 1.89 V 5 % higher. The bench chose the preset code from taps of 0.5 to 1.2 V
at every corner, so at ss the chosen tap lay below v600 and at ff far above it. The model's
fit made the same assumption, which the cold start through the logic's bench inherited.

The bench and the model now scale the taps by vdd / 1.8. At ss the start error from a
ring about 228 ps slow also showed a second effect. The divider drops sel 186 ps after the
injected clk edge, which at ss comes before n4's late natural edge, so fbgate passes no
feedback edge and the detector's bound ends the UP pulse. The loop still moves the right
way, and the pending row slow_start carries this case.

The failing runs were ``signoff sim signoff/thalm.toml loop --corner ss`` and ``--corner
ff`` with smooth-source controls (``build/sim_loop_ss`` and ``build/sim_loop_ff``), on the
schematic.
