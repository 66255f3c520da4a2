Phase-domain model
==================

Thalm's phase-domain model describes the loop one reference period at a time. The time
error e at the detector (feedback late is positive) is the natural error of the ring over
twelve cycles, ``ratio / f(b, v) - tref``, plus whatever an early reference could not inject,
plus the shift that the last injection left. Each injection resets the ring's phase, but its
delay moves with the natural edge's lead, so the next period starts
``shift = -injection_slope x e`` later (e held within ``injection_range_s``). The pump moves
vctrl by ``icp (e + reset (mismatch + trim step)) / cloop`` each period, so small errors
shrink as ``e[k+1] = (1 - G - s) e[k] + s e[k-1]`` with s the injection slope. A feedback
edge that leads by more than the bound's window delivers one whole bounded pulse instead. The
ring follows vctrl with a first-order lag, so part of each move reaches the ring only in the
periods after it. The model and the logic's SystemVerilog bench implement the same equations
with the same parameter names, and the parameters travel as a ``.params`` file of
``name value`` lines.

The model is fitted at each corner to short simulations of the blocks through the sign-off
netlists (the schematic with estimated wire loads), so every figure it prints is a model
figure fitted to the schematic at that corner.

Running the model
-----------------

``make model CORNER=tt`` runs the model bench at one corner (tt, ss or ff) through
``signoff sim``. It measures the blocks, writes the fitted set as ``model.params`` in its run
folder (``build/model/CORNER/spec/model/CORNER``), and prints the figures below.
``make relock STANDBY=100us CORNER=tt`` replays the wake on that fit after any standby time,
with the leakage and reconnection step measured at the corner, so you must run
``make model`` at that corner first. ``make model-plots`` draws the plots of this page from
the model run at tt and, where one exists, the loop run at tt.

The same script serves the ``loop`` bench. It fits the model as above, runs the transistor
loop of ``bench/loop.py`` (``run_loop``) with the fit, and then predicts the same run with the
model from the transistor run's own error in the period before the reference step.
``python3 model/run.py compare --fit FOLDER`` repeats that comparison on a loop run's folder.

Block measurements
------------------

Every measurement is a short ngspice run through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Measurement
     - Notes
   * - band, v600, kvco_hz_per_v, band_step, fmid_band0_hz
     - Free-running ring with its loads (refbuf, tapbuf, divider, output buffer into 0.2 pF,
       fbgate), frequency over 5 cycles from 30 ns after enable. A binary search at 0.85 V
       picks the band, which is swept at 0.5, 0.85 and 1.2 V and one point near 600 MHz, and
       its two neighbours at the same three points.
     - The ring's bias drifts for about 25 ns after enable, so nothing is measured earlier.
       v600 and the slope come from a quadratic through the band's points. The model's band
       is placed on that tangent, and band_step is the mean ratio of the neighbours.
   * - icp_a, pump_mismatch, reset_s, trim_step, bound_s, bound_window_s
     - Gates, detector, arbiter, lock window, pump and hold with vctrl held at v600. The
       charge of one detector pair is integrated over 20 ns with feedback on time, 50 ps
       late and 50 ps early, with trim +8, and with the feedback edge left out.
     - UP and DN currents from the late and early runs, mismatch from the on-time charge
       over icp times the reset pulse, widths from the integral of v(up). The charge per ps
       of a short pulse is about 13 % above that of a 200 ps pulse at tt, so the gain is
       taken at the size of the loop's own errors. bound_window_s runs from the set of the
       lone pulse's latch to the bound's expiry: a feedback edge that leads its reference by
       more than that ends DN alone, which from the second pair after a release sets the
       missed-reference latch. Such a pair delivers the whole bounded pulse, because a
       reference edge during the bound's reset is lost.
   * - arbiter_sense, arbiter_flip_s
     - The arbiter testbench's own deck (``bench/arbiter.sp``) through the corner's netlists:
       its eight cases, then a bisection of the feedback error over -60 to +60 ps, one pair a
       run, read at the gate outputs.
     - The sense is 1 when ``early`` is high for feedback leading, as on the transistors, and
       the model's ``early`` is high for errors below the flip point. The logic's trim search
       ends where that bit changes, so the fitted set's cold start on the logic bench shows
       the trim that the product reaches (row ``cold_start_checks``).
   * - capture_early_s, capture_late_s (W)
     - The capture testbench's own deck (``bench/capture.sp``) through the corner's netlists,
       with its control voltage at v600: the reference stepped early in 25 ps steps against
       the injected ring, and late by 300, 700 and 1100 ps.
     - The largest early and late steps still injected in full, as the rows
       ``capture_early`` and ``capture_late`` judge them. The time by which sel rose ahead of
       the natural edge, which the model took before, was 568.7 ps at tt against the testbench's
       347.1 ps. Only the model bench measures the windows. The loop bench keeps the plan's
       values, since its step comparison stays far inside them.
   * - injection_slope, injection_range_s
     - Ring, refbuf, tapbuf, divider, gates and buffers in the fitted band, vctrl held at v600
       with the loop open, injection on from a restart, and the reference period lengthened
       by 150, -150, 100, -100, 50, -50, 25, -25, 0, 75 and -75 ps in turn.
     - Each pair gives its error at the gates and the injection delay (ref rising to the n0
       fall it forces). The slope of the delay against the error is fitted over errors within
       150 ps, and the model holds the shift beyond 100 ps. An early natural edge delays the
       injected edge, and the next period carries that delay.
   * - ring_lag_s
     - Free-running ring in the fitted band at v600, vctrl stepped by 30 mV at 45 ns through
       the same 10 kOhm, period of every cycle after the step.
     - The ring's starving bias follows vctrl with a first-order lag, fitted to the periods
       (5.6, 6.9 and 4.7 ns at tt, ss and ff). The model spreads each period's vctrl move
       over the following periods with it. The drive through 10 kOhm reads about 6 % longer
       than vctrl on 5 pF kicked by a pump-sized pulse.
   * - leak_a
     - Pump, hold, preset and cloop in standby (pump and preset disabled, hold open), vctrl
       held at v600 in an operating point.
     - The current drawn off vctrl. Positive lowers vctrl.
   * - reconnect_v
     - The same blocks in a transient: vctrl on cloop, pump_en and hold_n rise together as in
       the restart, vctrl 1 ns before and 24 ns after. A second cloop on a 1 V/ns ramp gives
       the loop capacitor's own value, which the log prints beside cloop_f.
     - The step carries the charge the pump and the hold switch put on vctrl as they turn on.
   * - cloop_f
     - The whole top at its operating point in the fitted band, ring stopped, pump and hold
       switch on, vctrl driven by a source with a 1 V AC part at 1 MHz.
     - Every capacitance on vctrl: the loop capacitor, the starving bias of the ring and of
       refbuf's copy stages, the preset's switch and the pump's output through the hold
       switch, from the source's reactive current. It is 3.4 to 4.2 % above the loop
       capacitor alone (5.250, 5.877 and 4.658 pF against 5.060, 5.685 and 4.470 pF at tt,
       ss and ff). The logic bench's cases fitted at a corner hold the loop capacitor alone,
       from fits made before this measurement; the other cases hold the plan's 5 pF.
   * - wake drift
     - The ring's twelve cycles starting 31 ns after enable (en one reference period ahead of
       the release, the injection half a period later) against the settled cycle, from the
       impulse run below.
     - Not a parameter of the shared equations. The relock figure adds it to the first
       period only, and the log prints the relock without it.

Relock
------

The relock figure follows vctrl through the wake in the order that the logic makes it. It
starts from the trimmed lock point, adds ``hold_open_v`` as the hold switch opens (the pump's
disable included), lowers vctrl by ``leak_a x standby / cloop_f``, adds ``restart_v`` while the
ring restarts from its wait at the mux with the hold open, and adds ``reconnect_v`` as the hold
switch closes. The close comes half a period after the starting edge, so the ring runs the first
half of the first period on the held vctrl and meets the reconnection step in the second half
through the ring's lag (``CLOSE_SHARE`` in ``model/equations.py``, ``close_share`` in the logic's
bench, which takes it from the time of the close). Before this, the model let the step reach
the ring at the starting edge, through its lag alone, and put the first wake error 14 to 63 ps
earlier than the wake bench's transistors (design failure note "Model's first wake error ahead
of the transistors"). The first natural
edge also carries ``restart_error_s``, the error of a ring released from the wait at the mux less
the error that it settles to at the same vctrl, which is negative because that first period is
short. The logic's bench applies the same terms on its events: the opening step when the hold
switch opens outside the preset, the restart step and the first-period error at the starting
edge of every restart, and the reconnection step at the close. The droop that the relock reports
is the leakage's part alone. All four terms are 0 in a fit that has not measured them.

``relock_cycles`` is the index of the first period after which every error stays under 50 ps,
so a wake whose first error is already under 50 ps reads 0. A natural edge that escapes the mux (more than 700 ps early)
or a run that does not settle in 60 periods reads 60.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter is an estimate from simulated sensitivities and device noise. The ring's ISF comes
from 20 kicks of 1.5 fC into stage 2, spread over the cycle, in one transient beside an
identical ring without kicks. The noise current into stage 2 comes from ``.noise`` at eight
bias points of the cycle, with every ring node held at its voltage from the free run.
``measure/phasenoise.py`` combines the two into the free-running L(f), its 1/f^2 level and its
1/f^3 corner, and stage 2 stands for all five stages.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Source
     - Input
     - Transfer to the 600 MHz output
   * - Ring
     - Free-running L(f) from the ISF and ``.noise``
     - High-pass ``|(1 - 1/z)(z - 1) / (z - 1 + G)|^2``, z = exp(j 2 pi f tref)
   * - Reference
     - Assumed floor of -150 dBc/Hz at 50 MHz, not simulated
     - Injected directly, plus 20 log 12
   * - Detector
     - Input-referred noise of one gate at its trip point (``.noise``) over the slew of n4,
       both gates, the white part sampled once a period
     - Low-pass ``|G / (z - 1 + G)|^2``, plus 20 log 12
   * - Pump
     - Output current noise with UP and DN on (``.noise``), gathered over the reset overlap
       and taken as a time error of charge over icp
     - Low-pass as the detector, plus 20 log 12

``jitter_ps`` integrates the total from 10 kHz to 25 MHz. The detector's latches, refbuf and
the divider are not in the estimate.

.. image:: model_phase_noise_tt.png

Model against transistors
-------------------------

The loop bench compares the model with its transistor run on a reference phase step. The
transistor run starts from the lock point of an open-loop restart with the trim code that the
logic's search reaches on the ring and pump part of the fit, keeps the detector off for two
periods, closes the loop for five, measures ten, and then moves the reference 60 ps late
(``step_s``) at ``step_period``. The model starts in its own lock point and
settles for 40 periods before the same step. Each sequence is taken against its own mean over
the three periods before the step, so a difference in static error, which its own rows judge,
does not count. The period that ends on the stepped edge is left out, because the step enters
its error one for one whatever the loop does.

Two sequences are compared after the step: the errors at the detector, and the natural
intervals, from each injected edge (the fall of n0 that the reference forces) to the next
natural edge at fbgate. The natural intervals hold the pump's charge, the ring's lag and its
gain, but not the injection term, so a model whose G is wrong can't hide behind it.
``step_error_pct`` is the worse of the two: the largest difference of the responses over the
largest transistor response of that sequence. In ``tests/test_model.py`` a model with half the
true G reads over 40 % at G = 0.11, 0.3 and 0.61 in both orders, with or without the injection
term, and a model without the term or with its sign swapped reads over 20 %.
``python3 model/run.py compare --fit FOLDER`` repeats the comparison on a loop run's folder.

The table gives the responses at tt from the loop bench of the clean-clone CI run (schematic),
against their means before the step, in ps.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Period after the step
     - 0 (step)
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Errors, transistors
     - -60.7
     - 17.9
     - 18.8
     - 11.9
     - 6.7
     - 4.0
   * - Errors, model
     - -60.0
     - 19.4
     - 17.7
     - 10.7
     - 5.8
     - 3.1
   * - Natural intervals, transistors
     - 0.4
     - 16.0
     - 19.1
     - 12.3
     - 7.0
     - 4.1
   * - Natural intervals, model
     - 0.0
     - 17.6
     - 18.3
     - 11.2
     - 6.2
     - 3.3

The figure is 8.1 % at tt, 12.5 % at ss and 15.9 % at ff in that run, met at every corner.
The attempts that led there, each on the loop bench's own transistor run:

1. No lag: 30.6 % at tt.
2. The ring's lag behind a vctrl step, measured at each corner: 17.8, 49.7 and 26.8 % at tt,
   ss and ff.
3. The model held at the transistor's error as its own static error: 19.5, 40.0 and 45.7 %.
4. The comparison from each side's own lock, with the worse of the errors and the natural
   intervals, the measured injection term, the capture testbench's W and the trim of the
   logic's search: 11.6, 13.6 and 20.9 %. At ff the model's first correction after the step was
   24.6 ps against the transistors' 20.0 ps.
5. ``cloop_f`` as every capacitance on vctrl rather than the loop capacitor alone (design
   failure note "Model's loop capacitance left out the blocks on vctrl"): the figures above.

The comparison's sensitivity is worth knowing: the 4 % of extra capacitance moved the figure by
3.5 to 5 points, and the transistor run's own time step (4 ps against 2 ps) moved it by 4.8
points at ff ("Time step of the closed-loop runs"). The transistors' natural interval at ff still
answers a little later than the model's (19.5 then 20.8 ps against 21.2 then 19.3 ps). The
injection term reads 0.031, 0.051 and 0.036 ps per ps at tt, ss and ff in the open-loop
measurement. In the closed transistor run the error of the period after the step lies 1.9, 3.8
and 0.6 ps above its natural interval at tt, ss and ff, against the model's 1.8, 3.1 and 2.2 ps,
so the term holds at tt and ss and is too large at ff. At ss the transistor errors after the step
fall more slowly than the model's (18.4, 12.8, 8.6 and 6.1 ps against 16.2, 10.6, 6.4 and 3.7 ps):
the measured window before the step still creeps by 0.5 to 1.7 ps a period (design failure note
"Transistor ring creeps for hundreds of nanoseconds"), and the errors after it carry the creep.

.. image:: model_step_tt.png

Planted fault
-------------

``tests/faults/hold_pfet_gate.patch`` wires the gate of the hold switch's capacitor-side
pfet to hold_n instead of hold, so the pfet conducts in standby and ties vctrl to the guard
buffer, which follows vctrl itself. The patched copy, run by ``signoff run signoff/thalm.toml
--only faults``, gave these figures on the model bench.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - standby leakage, pA (clean)
     - -0.33
     - 107.8
     - -0.72
   * - standby leakage, pA (patched)
     - -53.1
     - -8636
     - 10.9
   * - relock_cycles (clean)
     - 0
     - 0
     - 2
   * - relock_cycles (patched)
     - 3
     - 60
     - 3

At ss the guard buffer's offset drives vctrl up by 152 mV over 100 us, the first natural edge
comes 953 ps early and escapes the mux, so the row ``relock`` fails. The clean half of that
check (every row of the specification on an unpatched copy) was stopped before it finished,
because it runs every bench.

Time step check
---------------

Every transient in the model bench takes its largest time step from one table (25 ps for
the ring's frequency, 10 ps for the pump's charge and the capture window, 20 ps for the
reconnection, 8 ps for the impulse run), and ``python3 model/run.py model --timestep-scale S``
scales them all. The model bench was run at tt three times on the same sign-off netlists,
with the steps halved, as they stand, and doubled.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Figure
     - Steps x 0.5
     - Steps x 1
     - Steps x 2
   * - relock_cycles
     - 0
     - 0
     - 0
   * - jitter_ps (estimate)
     - 1.329
     - 1.295
     - 1.369
   * - ring L(f) at 1 MHz, dBc/Hz
     - -100.5
     - -101.6
     - -99.5
   * - Kvco, MHz/V
     - 299.9
     - 299.0
     - 296.1
   * - loop gain G
     - 0.311
     - 0.310
     - 0.304
   * - W, ps
     - 251.6
     - 250.6
     - 247.1
   * - reconnection step, mV
     - 6.04
     - 5.87
     - 5.36
   * - CPU time of the bench, s
     - 289
     - 166
     - 123

Doubling the steps leaves the relock figure where it is but moves the jitter estimate by
0.07 ps, the ring's L(f) by 2 dB and the reconnection step by 0.5 mV, more than those figures
resolve, so the longer steps were not taken. Halving them moves the jitter by 0.03 ps and
L(f) by 1 dB, which is the scatter of the impulse measurement at these steps. The x 1 column
is the tt run made before the relock started from the trimmed lock point, which changes no
figure in the table. These three runs took the pump's gain from 200 ps pulses. The bench
now takes it from 50 ps pulses, which changes the pump's figures and G but no other figure
in the table.

Results
-------

These are model figures fitted to the schematic, from the model bench of the clean-clone CI
run (``signoff sim signoff/thalm.toml model --corner tt`` repeats one). Jitter is an estimate.
The CPU times come from that run, with eight benches sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - loop band, v600
     - 11, 0.913 V
     - 14, 0.856 V
     - 7, 0.838 V
   * - Kvco, MHz/V
     - 343.4
     - 310.5
     - 380.3
   * - icp at 50 ps pulses, uA
     - 184.2
     - 207.0
     - 169.5
   * - capacitance on vctrl (cloop_f), pF
     - 5.250
     - 5.877
     - 4.658
   * - loop gain G
     - 0.402
     - 0.365
     - 0.461
   * - ring lag of a vctrl step, ns
     - 5.59
     - 6.91
     - 4.74
   * - injection delay at zero error, ps; slope
     - 253.3; 0.031
     - 296.2; 0.051
     - 228.2; 0.036
   * - W (early capture, capture testbench), ps
     - 342.4 (band 12)
     - 394.2 (band 14)
     - 349.4 (band 9)
   * - bound window, ps
     - 543
     - 583
     - 496
   * - standby droop over 100 us, mV
     - 0.002
     - 1.835
     - -0.014
   * - reconnection step, mV
     - 2.47
     - 1.44
     - 9.06
   * - wake drift of the first period, ps
     - 18.3
     - 55.8
     - 5.3
   * - relock_cycles (limit 12)
     - 0
     - 1
     - 2
   * - cold_lock_us through the logic's bench (limit 20)
     - 15.43
     - 15.43
     - 15.43
   * - ring L(f) at 1 MHz, dBc/Hz (estimate)
     - -96.4
     - -98.8
     - -95.9
   * - jitter_ps, 10 kHz to 25 MHz (estimate, limit 10)
     - 1.762
     - 1.824
     - 1.739
   * - CPU time of the bench, s
     - 482
     - 470
     - 560

A negative droop is a rise of vctrl. The reconnection step raises vctrl at every corner, so the
wake starts with the ring fast, and at ff it is the largest term of the first error.

The capture testbench picks its own band, the one nearest 600 MHz by an estimate linear in period
between bands 0 and 15, at the fit's v600. At tt and ff that is one and two bands above the loop's band,
so W is measured in a band near, but not at, the one the loop runs in.

``cold_lock_us`` comes from the logic's own bench around the model fitted at the corner. It reads
15.43 us at all three corners: in each run the logic reached lock after the same number of
reference periods, as its band search, trim search and waits count periods.

