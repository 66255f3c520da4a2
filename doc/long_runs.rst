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

Settling from the preset
------------------------

The settle bench (``python3 bench/loop.py settle``) closes the loop from the preset code with
the logic co-simulated through d_cosim, the ring, tapbuf and divider behavioural (fitted at
the corner) and every other block on transistors. It fits the model at the corner without
its noise runs, runs the logic's trim search on the fit and then the settling run for the
periods that the fit needs to reach 2 ps, with an allowance for the restart. The sign-off
run's loop bench no longer makes this run, because its transistor run starts from lock and
the wake bench shows the logic's restart on transistors. Rows ``settle_count`` (twelve ring
cycles in every period) and ``settle_last_error`` (last error within the 50 ps lock window)
are in ``bench/long.toml``. The runs below are ``signoff sim bench/long.toml settle`` at each
corner, on 24 December 2026.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, preset code, trim code
     - 11, 15, -1
     - 14, 18, +3
     - 4, 15, -4
   * - Periods run
     - 19
     - 23
     - 16
   * - First and last error (ps)
     - -163.9, -2.8
     - -84.6, +5.8
     - -82.3, -7.5
   * - Ring cycles in every period
     - 12
     - 12
     - 12
   * - vctrl at the release from the tap (mV)
     - -6.66
     - -2.14
     - -6.47
   * - vctrl step as the loop closed (mV)
     - +4.77
     - +1.59
     - +5.61
   * - CPU of the settling run, of the bench (s)
     - 885, 1555
     - 866, 1648
     - 994, 1746

Both rows are met at every corner. The last errors are those of a behavioural ring, tapbuf
and divider, whose injection offset the fit does not carry, so they are not the transistor
loop's static error.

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
   * - model_relock_cycles, model_first_error_ps
     - Relock and first error of the phase-domain model fitted at the corner, for the run's own
       standby time and droop, through the restart runs' hold steps and first-period error
   * - first_error_gap_ps
     - Distance between the model's first wake error and the transistors' (row
       ``wake_model_first_error``, at most 25 ps)
   * - run_cpu_s, bench_cpu_s
     - CPU time of the transistor run and of the whole bench

To run it at one corner, use ``signoff sim bench/long.toml wake --corner tt -j 1 --out
build/long/wake/tt``, and ``make long`` runs tt, ss and ff. The bench fits the model at the
corner without its noise runs, with the restart runs that the model bench makes (release and
hold steps, ``model/restart.py``), and the
standby is 0.5 us. Half a microsecond of standby costs about as many time points as 25 running
periods, because the largest step stays at 8 ps. A longer standby changes the droop, which the
model takes from the run's own, and lets the off band plates leak, which this run does not
show. ``--fit FOLDER`` takes the fit of a model bench run instead (``{corner}`` in the path is
replaced), ``--standby`` sets the standby time, and ``--measure FILE`` measures the waveforms
of an earlier run again without simulating.

Wakes at tt, ss and ff
~~~~~~~~~~~~~~~~~~~~~~

The transistor runs below are ``signoff sim bench/long.toml wake`` at tt, ss and ff with
``--standby 0.5us`` (the bench's default), on 24 December 2026, with the wake deck's band
plates started at the supply as every other deck of the top starts them. The model's figures
were then taken again with ``--measure`` on those waveforms, by the bench as it stands, with
the model that runs the first period's first half on the held vctrl (design failure note
"Model's first wake error ahead of the transistors"), and each run's own fit (its
``model.params``; the band, v600 and tuning from the clean-clone CI run's model bench at the
corner, which are the same). The ring was stopped for 0.46 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - wake_pulse_ns
     - 0.343
     - 0.393
     - 0.288
     - 1 ns, met
   * - relock_cycles (model)
     - 1 (1)
     - 1 (3)
     - 3 (1)
     - 12, met
   * - First error after the wake (model)
     - -151.5 ps (-171.9 ps)
     - -154.0 ps (-164.0 ps)
     - -128.9 ps (-154.9 ps)
     -
   * - first_error_gap_ps
     - 20.3
     - 10.0
     - 26.0
     - 25 ps, missed at ff
   * - droop_mv over 0.46 us
     - -0.239
     - -0.280
     - -0.258
     -
   * - opening_mv, wake_kick_mv, reconnect_mv
     - -7.565, +1.449, +5.571
     - -4.227, +1.376, +0.768
     - -8.994, +1.818, +6.254
     -
   * - Restart bench's steps (mV)
     - -7.60, +1.55, +5.90
     - -4.27, +1.39, +0.94
     - -8.84, +2.02, +6.96
     -
   * - locked at the end
     - 1
     - 1
     - 1
     -
   * - CPU of the transistor run
     - 4254 s
     - 4144 s
     - 4630 s
     -

The hold switch's steps on transistors agree with the restart bench's within 0.4 mV at tt and
ss and 0.7 mV at ff, so vctrl comes back within a millivolt of where it was. Every run relocks
within three periods and keeps twelve ring cycles in every period, and no pulse longer than
0.4 ns reaches the pump.

The first runs, with the plates started at ground, gave the same transistor figures to 0.1 ps
(-151.5, -154.0 and -128.8 ps), and the model as it was then put the first error 48.3, 13.6 and
63.3 ps earlier. Starting the plates at the supply changed nothing, since the ring runs for
500 ns before the sleep. The close of the hold switch, half a period into the first period,
was most of the gap. The model still puts the first error 10 to 26 ps earlier than the
transistors, and 1.0 ps over the row's 25 ps at ff, which stays open as ``wake_first_error``
in ``signoff/pending``. The restart bench releases a ring stopped for 40 ns, the wake one
stopped for 0.46 us; with off plates that have no DC level (design review AB5) the first period
may depend on that time, which this bench has not measured.

Recoveries with the logic co-simulated
--------------------------------------

``bench/recover.py`` locks the whole top as the wake bench does, with the logic co-simulated,
and then either stops the reference (``--case refstop``, ref_in stuck low for 2 us) or moves
it late in two successive 400 ps steps (``--case lockloss``, the reference 2 % slow for two
periods). ``make recover`` runs both at tt. The runs below used a tt fit of the model made
on the extracted ring while the bench was built, with the logic's trim search on it (-1).

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference stopped (100 ns check)
     - Two late steps
   * - What the logic did
     - RUN, lost reference, STANDBY, PARK, RELEASE, CLOSE, WAKE, RUN
     - RUN, OPEN, DISABLE, PARK, RELEASE, CLOSE, WAKE, RUN, codes kept
   * - Detection
     - ref_lost 50.3 ns after the last reference edge, by refdet's timer
     - locked fell 70.8 ns after the first moved edge, after 4 compared pairs outside the window
   * - vctrl
     - -7.2 mV at the return, -8.1 mV at most
     - -19.8 mV at most, -6.3 mV as the hold opened, +5.7 mV as it closed
   * - Outputs
     - clk600 stopped 33.3 ns and clk200 36.6 ns, then ran free (23 clk600 cycles against 23.5 from the fit at the held vctrl)
     - twelve ring cycles in every period
   * - Relock after the restart
     - 1 cycle, locked at the end, ref_lost cleared 11.7 ns after the return
     - 3 cycles, locked at the end
   * - CPU of the transistor run
     - 1581 s (6 ps step)
     - 2731 s (59.5 periods)

With ref_in stuck, ref is stuck and injection is still on, so the ring waits at the mux and no
natural edge reaches the detector. The missed-reference latch then never fires, refdet's timer
catches the loss after 50 ns, and both outputs stop until ref_lost takes injection off. The
bounded DN pulse that ``bench/refstop.sp`` shows with a free stand-in for n4 does not occur, so
vctrl moves only by the hold switch's opening step. The 2 us stop at tt is recorded below. A loss of lock restarts the loop with its
codes kept, as the logic is built to; recalibration needs two failed wakes in a row, which
these runs do not show.

Reference stopped for 2 us at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim bench/long.toml refstop_cosim --corner tt`` (the bench's defaults: ref_in low
for 100 periods from 3 periods into RUN, 10 compared periods after the close), on 24 December
2026, with the bench's own fit and trim search (band 11, trim -1) and the sparse solver (it
started before the Python benches took KLU). The transistor run took 10035 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference stopped for 2 us
   * - What the logic did
     - RUN, lost reference for 102 periods, bias wait, PARK, RELEASE, RUN
   * - Detection
     - ref_lost 50.3 ns after the last reference edge, by refdet's timer; cleared 11.7 ns after the return
   * - vctrl
     - -8.3 mV at most (50.6 ns after the last edge), -7.3 mV at the return, +7.0 mV more by 5 ns after the close
   * - Outputs over the stop
     - clk600 stopped 33.3 ns and clk200 36.6 ns while the timer ran, then ran free: 1160 clk600 cycles in 1.939 us against 1163.8 at the 600.16 MHz of the held vctrl (0.32 % fewer), 387 clk200 cycles
   * - Relock after the restart
     - the loop closed 200.1 ns after the return; first error -159.3 ps, then 14.4, 42.7, 28.3 and 14.7 ps: 1 cycle, twelve ring cycles in every period, locked at the end
   * - Longest pump pulse at the restart
     - 0.351 ns

The 2 us stop follows the 100 ns run: the ring waits at the mux until refdet's timer takes
injection off, both outputs stop for about 35 ns, and the held vctrl keeps the free ring
within 0.32 % of its locked frequency for the rest of the stop. The restart relocks in one
cycle. The reference stop has not run at ss or ff: at this step it costs about 2.8 CPU-hours a
corner.

Loss of lock at ss and ff
~~~~~~~~~~~~~~~~~~~~~~~~~

``make recover RECOVER_BENCHES=lockloss_cosim RECOVER_CORNERS="ss ff"`` (as ``signoff sim
bench/long.toml lockloss_cosim`` at each corner, 24 December 2026, with the bench's own fit
and trim search at the corner and the KLU solver) ran the two late steps at ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
   * - What the logic did
     - RUN, RELEASE, DISABLE, PARK, RELEASE, RUN, codes kept (band 14, trim +3)
     - the same (band 4, trim -4)
   * - Detection
     - locked fell 70.8 ns after the first moved edge, after 4 compared pairs
     - the same
   * - Errors from the first moved edge (ps)
     - -401.8, -347.8, 142.9, 141.7, 111.2
     - -400.5, -308.3, 219.3, 181.7, 121.0
   * - vctrl
     - -20.2 mV at most, -8.7 mV as the hold opened, +1.0 mV as it closed
     - -20.1 mV at most, -5.2 mV as the hold opened, +6.3 mV as it closed
   * - Longest pump pulse
     - 0.651 ns
     - 0.565 ns
   * - Relock after the restart
     - 4 cycles (errors -85.3, 88.5, 88.9, 65.0, 45.0, 30.4 ps), locked at the end
     - 3 cycles (errors -58.4, 98.1, 81.0, 44.3, 22.3 ps), locked at the end
   * - Outputs
     - twelve ring cycles in every period after the restart
     - the same
   * - CPU of the transistor run
     - 2564 s
     - 2929 s

Both corners take the logic's path for a loss of lock and relock within the specification's 12
cycles. The reference stop has not run at ss or ff.
