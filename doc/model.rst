Phase-domain model
==================

Thalm's phase-domain model describes the loop one reference period at a time. The time
error e at the detector (feedback late is positive) is the natural error of the ring over
twelve cycles, ``ratio / f(b, v) - tref``, plus whatever an early reference could not inject.
Each injection resets the ring's phase, so no error lives longer than one period except that
carry. The pump moves vctrl by ``icp (e + reset (mismatch + trim step)) / cloop`` each period,
so small errors shrink as ``e[k+1] = (1 - G) e[k]``. The ring follows vctrl with a first-order
lag, so part of each move reaches the ring only in the periods after it. The model and the logic's SystemVerilog
bench implement the same equations with the same parameter names, and the parameters travel
as a ``.params`` file of ``name value`` lines.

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
   * - icp_a, pump_mismatch, reset_s, trim_step, bound_s
     - Gates, detector, arbiter, lock window, pump and hold with vctrl held at v600. The
       charge of one detector pair is integrated over 20 ns with feedback on time, 50 ps
       late and 50 ps early, with trim +8, and with the feedback edge left out.
     - UP and DN currents from the late and early runs, mismatch from the on-time charge
       over icp times the reset pulse, widths from the integral of v(up). The charge per ps
       of a short pulse is about 13 % above that of a 200 ps pulse at tt, so the gain is
       taken at the size of the loop's own errors.
   * - capture_early_s (W)
     - Ring, refbuf, tapbuf, divider, gates and buffers at v600 after a restart, lead of
       sel's rising edge over the natural n4 edge in the second and third injected periods.
     - A reference earlier than this reaches the mux before sel and is injected only when
       sel rises. At tt the capture testbench's sweep (band 11, 0.85 V) gave 210.9 ps
       against its own sel lead of 206.1 ps, so the advance stands in for the sweep to within
       about 5 ps.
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
   * - reconnect_v, cloop_f
     - The same blocks in a transient: vctrl on cloop, pump_en and hold_n rise together as in
       the restart, vctrl 1 ns before and 24 ns after. A second cloop on a 1 V/ns ramp gives
       its capacitance.
     - The step carries the charge the pump and the hold switch put on vctrl as they turn on.
   * - wake drift
     - The ring's twelve cycles starting 31 ns after enable (en one reference period ahead of
       the release, the injection half a period later) against the settled cycle, from the
       impulse run below.
     - Not a parameter of the shared equations. The relock figure adds it to the first
       period only, and the log prints the relock without it.

Relock
------

The relock figure starts from the trimmed lock point, lowers vctrl by
``leak_a x standby / cloop_f``, adds ``reconnect_v`` when hold closes, and restarts with the
first natural edge paired with the first reference edge. ``relock_cycles`` is the index of the
first period after which every error stays under 50 ps, so a wake whose first error is
already under 50 ps reads 0. A natural edge that escapes the mux (more than 700 ps early)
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

The loop bench compares the model with the transistor run on a reference phase step
(``step_s``, positive when the reference edge comes later, from period ``step_period``). The
model starts from the transistor run's own error in the period before the step. The first
periods of a transistor run carry its restart rather than the state of the loop: in the tt
run below the first error was -272.5 ps and the next -42.4 ps, a recovery that no loop gain
of 0.31 makes. Both sequences are taken against that starting error, so a difference in
static error, which its own rows judge, does not count. The period that ends on the stepped
edge is left out, because in an injection-locked loop the step enters that period one for
one whatever the loop gain. ``step_error_pct`` is the largest difference of the two
responses in the later periods, over the largest transistor response. A model with half the
true G reads about 50 % at every G from 0.11 to 0.61, and one with twice the true G about
100 %.

The loop bench was run at tt with ``bench/loop.py``'s two-run form (a settling run with a
behavioural ring, tapbuf and divider, then ten periods on transistors alone with the
reference 60 ps late from period 5), followed by ``python3 model/run.py compare`` on its run
folder. It locked (12 ring cycles every period), with a spur of -31.6 dBc and 3.095 mW.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12 12 12

   * - Period
     - 4
     - 5 (step)
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Transistors, ps
     - -3.3
     - -61.8
     - 22.7
     - 1.5
     - 4.0
     - -1.3
     - -0.5
   * - Model, ps
     - -3.3
     - -63.7
     - 14.7
     - 8.8
     - 4.7
     - 1.9
     - -0.1

``step_error_pct`` is 30.6 %, against the 20 % of the specification. The transistors correct
by 26.0 ps in the first period after the step and by a further 21 ps in the next, while the
model follows e[k+1] = (1 - G) e[k] with G = 0.31 and corrects by 18.0 ps and then 5.9 ps.
Taking the pump's gain at 50 ps instead of 200 ps raises the model's first correction to
20.3 ps and leaves the figure at 30.8 %, so the difference is not the pump's gain alone.

The transistor run's waveforms show two effects that the shared equations leave out. The
injection delay (reference to the first falling clk edge) is 277 ps in lock, 290 ps in the
period whose natural edge came 58.5 ps early, and 269 ps in the next, where it came 26 ps
late. An early natural edge thus delays the injected edge by about 0.2 ps per ps, which
carries into the next period with the opposite sign of the error and makes the response
alternate. The ring also answers a vctrl step slowly: the 2.1 mV that the step's DN pulse
took off vctrl (the model's pump predicts 2.2 mV) lengthened the next twelve cycles by
10.7 ps, where the ring's Kvco gives 21 ps, and the rest arrives in later periods. A first
order model with an injection term of 0.21 and G = 0.31 reads 20.0 % on this run, so both
effects must be measured before the model can meet the row.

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

These are model figures fitted to the schematic, from ``make model CORNER=tt``, ``ss`` and
``ff`` (tt and ss side by side, then ff). Jitter is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - loop band, v600
     - 10, 0.844 V
     - 12, 0.842 V
     - 7, 0.825 V
   * - Kvco, MHz/V
     - 299.0
     - 191.4
     - 406.4
   * - icp at 50 ps pulses, uA
     - 177.5
     - 201.7
     - 165.0
   * - loop gain G
     - 0.350
     - 0.226
     - 0.500
   * - W (early capture), ps
     - 250.6
     - 137.8
     - 337.3
   * - standby droop over 100 us, mV
     - -0.0065
     - 1.896
     - -0.016
   * - reconnection step, mV
     - 5.87
     - 2.34
     - 9.83
   * - wake drift of the first period, ps
     - 16.8
     - 32.3
     - 9.0
   * - first error after 100 us, ps
     - -42.0
     - 29.8
     - -123.7
   * - relock_cycles (limit 12)
     - 0
     - 0
     - 2
   * - ring L(f) at 1 MHz, dBc/Hz (estimate)
     - -101.6
     - -107.0
     - -91.3
   * - jitter_ps, 10 kHz to 25 MHz (estimate, limit 10)
     - 1.295
     - 1.170
     - 2.267
   * - CPU time of the bench, s
     - 185
     - 172
     - 242

A negative droop is a rise of vctrl. The reconnection step raises vctrl at every corner,
so the wake starts with the ring fast, and at ff it is the largest term of the first error.
No pulse bound was seen in the detector at any corner (UP stayed on for the rest of the
20 ns window with the feedback edge left out), so ``bound_s`` holds that window.

``cold_lock_us`` is not computed in this tree, because the logic's bench is not in it. The
row ``cold_start`` stays open until it is.
