Pump current of one mismatch sample follows the solver
======================================================

With ngspice's KLU solver in every deck of the sign-off run (clean-clone run of 24 December
2026), pfd_pump's sample 2 at ss read a static error of 335.5 ps, with the pump
at 186.6 uA up and 216.5 uA down, the trim search at its bottom rail (-16) and an untrimmed
error of -173.1 ps. The same sample with the default sparse solver reads 1.90 ps, 142.9 and
154.0 uA, trim -10 and -25.0 ps, in the run before and in a run by hand of the same deck. The
two decks differ only in ``.option klu``, and the band search at the start of the deck gives
the same times to the last digit under both, so the pump part of the run starts from another
solution: the pump's bias or its replica amplifier in that sample has more than one operating
point that the deck's ``.nodeset`` lets the solver reach. No other sample of the ten at each
corner moved, and the loop, model and restart benches gave the same figures at tt and ss
(ff within 0.5 % of each figure).

Cause: not found. The deck benches, whose mismatch samples are judged on the sparse solver,
went back to it; the Python benches, which run nominal devices and gave the same figures,
keep KLU. Which solution a powered-up part takes has not been simulated: a start-up of that
sample from a supply ramp with bias_en, and a DC sweep for a second solution, are the next
runs. The item stays open as ``pump_operating_point`` in ``signoff/pending``.
