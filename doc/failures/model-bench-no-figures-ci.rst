Model bench gave no figures in one CI run
=========================================

Cause
-----

One clean-clone CI run ended SIGNOFF FAIL: the model bench printed no figures, so ``relock``
failed outside the pending list, and the planted fault ``hold_pfet_gate`` could not be judged
because its row failed without the fault too. The same tree then ran green in a clean-clone
CI run on this machine with an empty HOME and CI set (make check 3328 s, 245.7 CPU-minutes),
with the model bench at 8.3 to 10.1 minutes of wall time a corner and relock at 0, 1 and 2
cycles at tt, ss and ff. Only the last lines of the failed run's output were kept, so its cause
was not found.

Three hazards of the model bench could end it on a loaded or different machine:

* Its time-out was 15 minutes, under the sign-off tool's default of 30, while a run takes
  8 to 10 minutes alone and longer when eight runs share the cores.
* The logic bench that it calls for the cold start and the trim search compiled into the
  project's ``build/logic`` and reused that build, shared by the runs at every corner and by
  the logic bench itself.
* The logic testbench read its parameter path into 256 characters, which a deep clone folder
  can exceed.

Fix
---

The model bench has 30 minutes a run, the logic bench it calls compiles into the run's own
folder, and the testbench takes a parameter path of up to 1024 characters.

Run
---

``signoff sim signoff/thalm.toml model --corner ff`` on a clean clone after the fix, and the
clean-clone CI run of the tree that closes this change (see the README).
