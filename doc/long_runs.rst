Long runs
=========

Runs too long for the sign-off run are make targets (``make long`` runs each of them at tt, ss and ff). Their results are recorded here, failures too. Every figure is from the schematic (transistors with estimated wire loads), except those of the wake from standby, which simulates the ring as its extracted layout. The reference stop took 15.5 to 16.5 CPU-minutes a corner.

Reference stopped for 2 us
--------------------------

``bench/refstop.sp`` holds the detector, pump, hold switch, loop capacitor, bias, preset and refdet on transistors, with the lost-reference gating wired as in the top level (three ``gate`` blocks fed by ref_ok). A 50 MHz clock drives both ref and a stand-in for n4, which passes fbgate only while injection is on. The reference stops for 2 us, stuck low and then stuck high, and returns, and the divider reset pulses low once it is back, as the restart does. The calibration preset sets vctrl once at the start and is not applied again. The bench prints the largest move of vctrl during each stop, the delay from the last reference edge to ref_lost, and whether ref_lost clears at the restart.

.. list-table::
   :header-rows: 1

   * - Corner
     - lost_delay_ns
     - vctrl_drift_mv (low, high)
     - Limit
     - State
   * - tt
     - 21.4
     - 32.0, 32.0
     - 5 mV
     - fails
   * - ss
     - 21.7
     - 32.2, 33.3
     - 5 mV
     - fails
   * - ff
     - 21.1
     - 32.8, 33.2
     - 5 mV
     - fails

The tt row is from the run after refdet's latch was armed from the second compared pair (31.1 and 31.4 mV before); the ss and ff rows are from before that change. The bench has no largest time step of its own, so its drift figure moves by about 0.6 mV with unrelated netlist changes; at a 5 ps step the charge a cycle with and without the arming's loads agreed to 0.01 %.

ref_lost clears at the restart at every corner. With the reference stuck, the next feedback edge sets DN, and the detector's pulse bound ends it. The bound ends in the missed-reference flag, which opens the hold switch, stops the pump and takes injection off, so the ring runs free on the held vctrl. Most of the move is one bounded DN pulse, which ``bench/pfd_bound.sp`` measures as 23.9 mV at tt, 30.3 mV at ss and 19.6 mV at ff (its charge into vctrl at 0.85 V over 5 pF). The rest, 3.0 mV at ss and 7.5 to 13.6 mV at tt and ff, comes within a few nanoseconds of the pulse, while the hold switch opens and the pump is disabled. A 1.2 us cut of the run at tt showed 3.7 mV in the 5 ns after the pulse and 2.1 mV more over the next 20 ns, then no further drift. Its split between switch charge and the pump's disable has not been measured.

The 5 mV limit cannot be met by any detector that must let a legitimate pulse through. A pulse of Icp (about 150 uA) into 5 pF moves vctrl 30 mV/ns, so 5 mV allows 170 ps, while the bound must outlast a 300 ps error after calibration plus the detector's own reset. The row stays listed in ``signoff/pending`` with these figures, and the relock model carries the measured move per corner.

Before the bound, the same run moved vctrl 727 to 755 mV, because DN stayed on until refdet's timer tripped 45 to 55 ns after the last edge.

refdet's timer still fires as a second path. Its delay leaves the 40 to 60 ns window at the crossings (28.5 ns at ss with low resistors and capacitors, 84.4 ns at ff with high ones), because it follows the bias current, but the missed-reference flag now acts within one reference period.

Fast first pair after a restart
-------------------------------

The missed-reference latch is armed only after the first compared pair of a restart, so a
first pair that leads by more than the bound's window must not read as a lost reference. The
settling run of the loop bench (behavioural ring, tapbuf and divider, every other block on
transistors, the logic co-simulated through d_cosim) was run at the fast and hot crossing
with the preset aimed fast:

::

   python3 bench/loop.py dev --corner ff --vdd 1.71 --temp 125 --logic . --start-error=-350e-12 \
       --transistor refbuf,starve,buffer,cmpsync,gate,pfd,arbiter,lockwin,refdet,pump,hold,preset,bias,cloop

and once more with ``--start-error=-480e-12``. The bound's window there is 346 ps
(``pfd_bound`` at ff, 1.71 V, 125 C).

.. list-table::
   :header-rows: 1

   * - Preset aimed
     - Code
     - First pairs (ps)
     - Ring cycles a period
     - CPU
   * - 350 ps fast
     - 20
     - -257.1, -113.2, -73.7, -41.8, -23.1, settling to -2.7
     - 12 in all 24 periods
     - 692 s
   * - 480 ps fast
     - 21
     - -444.7, -156.6, -95.0, -56.6, -31.1, settling to -2.7
     - 12 in all 25 periods
     - 808 s

Both runs locked with no reference loss: every gated reference edge arrived where the run
placed it, which a parked loop would not give. The first period after the release is about
100 ps slower than the preset's tap predicts, so the first run's first pair stayed inside the
window, and the second run's, 445 ps fast, was beyond it. Its bounded DN pulse took about
290 ps off the next pair.

vctrl kick from the enables
---------------------------

``bench/enable_kick.sp`` holds the top level with the bias on, the hold switch open and vctrl
on the loop capacitor at the tap of code 18. ring_en rises at 20 ns, as in a wake, and
preset_en at 100 ns, as in a calibration. It prints the largest move of vctrl after each.

.. list-table::
   :header-rows: 1

   * - Corner
     - ring_en_kick_mv
     - preset_en_kick_mv
     - Limit
   * - tt
     - 0.028
     - 0.418
     - 1 mV
   * - ss
     - 0.027
     - 0.369
     - 1 mV
   * - ff
     - 0.032
     - 0.539
     - 1 mV
   * - ff, 1.71 V, 125 C
     - 0.038
     - 0.540
     - 1 mV

These come from ``signoff sim bench/long.toml enable_kick`` at each corner (``make long`` runs
the three corners). Neither enable kicks vctrl with the bias on. The preset's figure is the
start of vctrl's approach to the string's own tap, which lies about 0.5 mV below the nominal
tap that the bench starts from. The dips of 14 and 28 mV that the earlier settling run showed
at tt and ff, when ring_en and preset_en rose together, came with the bias switched on only
80 ns earlier; with the bias on from the start they are gone. Raising ring_en, rst_n and preset_en
together at 100 ns, with the code already on 18, moved vctrl by 0.42 mV as well (the same
deck, run once outside ``make long``).

The settling run still finds vctrl 4 mV under the tap at the release (-3.96, -4.09 and
-4.76 mV at tt, ss and ff). The logic drives code 0 until CALIBRATE and then changes the code
and raises preset_en in the same cycle, so the string's tree, still on the bottom tap, shares
its charge with vctrl as it connects. In the product the preset then settles for 50 periods;
the settling run cuts that wait to two periods to save CPU time, and the loop takes up the
rest of the offset as it settles.

Wake from standby on transistors
--------------------------------

``bench/wake.py`` wakes the whole top level from standby, every block on transistors, the ring
as its extracted layout and the other blocks as schematics with estimated wire loads. The logic
is co-simulated through d_cosim, as in the loop bench, and drives every control of the top.

The logic is loaded with the band, preset code and trim of the model's fit at the corner as
register overrides (the trim from the logic's own trim search on that fit), and vctrl starts on
the model's lock point for that band and trim. The bench holds preset_en low and the logic's
waits for the bias, the preset string and the settling are cut to two periods, so the cold start
closes the loop from that vctrl through the logic's own restart and reaches RUN about 100 ns
later. Six periods into RUN a register write sets sleep in CTRL (``+sleep_at_ns`` of the
co-simulation top), and the logic opens the loop and parks in STANDBY with the ring stopped and
the hold switch open. After the standby time a second write clears sleep (``+wake_at_ns``), and
the logic wakes through PARK, RELEASE, CLOSE and WAKE with its codes kept. The run then follows
16 compared periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - wake_pulse_ns
     - Longest UP or DN pulse at the pump's inputs, from pump_en's rise at the wake until two
       periods after the hold switch closes
   * - relock_cycles
     - Compared periods after the wake ahead of the one from which every error stays within
       50 ps, counted as the model counts them (0 when the first pair is already inside)
   * - droop_mv
     - Fall of vctrl over STANDBY, from 2 ns after ring_en falls to its rise at the wake
   * - opening_mv, wake_kick_mv, reconnect_mv
     - Move of vctrl as the hold switch opens, from the ring's restart to the close, and at the
       close
   * - locked
     - The logic's locked output at the end of the run
   * - model_relock_cycles
     - Relock of the phase-domain model fitted at the corner, for the run's own standby time
       and droop, with the fit's wake drift
   * - run_cpu_s, bench_cpu_s
     - CPU time of the transistor run and of the whole bench

To run it at one corner, use ``signoff sim bench/long.toml wake --corner tt -j 1 --out
build/long/wake/tt``, and ``make long`` runs tt, ss and ff. The bench then fits the model at the
corner without its noise runs, as the loop bench does, so the wake drift is left out, and the
standby is 3 us. ``--fit FOLDER`` takes the fit of a model bench run instead (``{corner}`` in
the path is replaced), ``--standby`` sets the standby time, and ``--measure FILE`` measures the
waveforms of an earlier run again without simulating.

The figures below come from ``signoff sim`` with the bench's command given ``--fit
build/wake_model/{corner}/spec/model/{corner}``, the model bench's fit at the same corner
(``signoff sim signoff/thalm.toml model``, run folders ``build/wake_model/tt``, ``ss`` and
``ff``), so the model's figure carries the wake drift. Only tt has been run to the end so far,
with 0.5 us of standby. The bench has not yet run with its own fit and 3 us of standby.

tt, 0.5 us of standby
~~~~~~~~~~~~~~~~~~~~~

Run folder ``build/wake_tt_short``, band 11, trim -1, measured again with ``--measure`` into
``build/wake_tt_short_measure`` after the droop's window was narrowed to STANDBY (the run itself
printed -1.343 mV, taken from the hold switch's opening to its closing, which includes the
ring's restart).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - wake_pulse_ns
     - 0.343 (DN, the first compared pair)
     - 1 ns, met
   * - relock_cycles
     - 1 (model 2)
     - 12, met
   * - First error after the wake
     - -151.6 ps (model -18.6 ps)
     -
   * - droop_mv
     - -0.240 over 0.460 us
     -
   * - opening_mv, wake_kick_mv, reconnect_mv
     - -7.565, +1.449, +5.570 (model reconnection +6.178)
     -
   * - locked
     - 1, from the fifth compared period
     -
   * - Ring cycles a period after the wake
     - 12 in all 15
     -
   * - CPU of the transistor run
     - 4073 s
     -

Before the sleep the errors had settled to -0.4 ps. At the wake no pulse reached the pump ahead
of the first compared pair, so no stale UP or DN is left from standby. The first pair is the
restarted ring's, 151.6 ps fast, and its DN pulse is the longest of the wake. The errors that
follow (20.8, 46.1, 29.7 ps, then falling to 0.1 ps) stay within 50 ps.

The hold switch's own steps nearly cancel. vctrl falls 7.6 mV as the switch opens, holds within
0.3 mV through standby, and rises 1.4 mV while the ring restarts with the hold switch still open
and 5.6 mV as it closes, ending 0.3 mV under its value at the sleep. The first error therefore
comes from the ring's restart rather than from vctrl, as after the loop bench's release. The
model starts from its lock point and adds only the reconnection step, so it places vctrl about
6 mV high and puts the first error at -18.6 ps, and its relock count (2) lies above the
transistor run's.

The standby is not cheap to simulate. With the largest step at 8 ps, the 0.46 us of standby took
as many time points (57 thousand) as the 23 periods before it with the ring running, and 3 us of
standby adds about twice the time points of the whole tt run.
