Injection resumed without a restart after a loss caught by the timer
====================================================================

Cause
-----

With the missed-reference latch armed only from the second compared pair, a
reference that stops at the first pair after a release is caught by the
detector's timer alone. The timer drops ``ref_lost`` on the first returning
edge, while the logic still sits in CLOSE with ``inj_en`` and ``rst_n`` high
until its synchronizer has seen the loss. The divider was running free, so the
mux injected again at whatever phase it had, before the sequencer parked the
loop. The model flagged "injection started without a restart", and the case
counted three restarts instead of two.

Fix
---

The lost-reference flag gates ``inj_en`` as it already gated ``cmp_en``,
``pump_en`` and ``hold_n``. Injection stays off until the sequencer clears the
flag on its way from STANDBY to PARK, so the ring waits at the mux for a proper
restart.

Run
---

``python3 tb/run.py --params tests/cases/logic/first_pair_loss.params``, one
restart-order error and 2 of 9 checks missed before the change, none after.
