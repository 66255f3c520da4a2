Design review
=============

Thalm's plan was reviewed four times before and during the first build: the plan itself (R1 to R13), a second read of the plan (Q1 to Q5), the changes made before the blocks were built (S1 to S6), and the divider's select as built (T1 to T3). The first loop as built was then reviewed (U1 to U7), the repairs planned for it were reviewed (V1 to V5), and the changes chosen for the second loop were reviewed once more before they were built (W1 to W8). The X rows are faults that the second loop's own benches found while it was built. The changes made while building it (the detector enable's retimer, the ring's lag in the model, the preset's supply scaling and the co-simulated settling run) were then given to a fresh reviewer after they were built (Y1 to Y4). The logic, the model and the corners as built were reviewed with the loop's waveforms (Z1 to Z7), and the changes planned from that review were given to a fresh reviewer before they were built (AA1 to AA7). Each finding was worked as a concrete case by reading the plan and the specification. The table gives the case, its severity, the fix, and the bench row, logic bench case or test that covers it now, with its state. A finding that no run covers yet reads "Not built" and names its item in ``signoff/pending``. A figure marked CI comes from the last clean-clone run of ``make check``, in which every bench that holds the ring simulates its extracted layout and the other blocks are schematics. Other figures name their run, and those recorded as a fix was made come from the schematic of that time. Runs kept out of CI are make targets (``make long``, ``make crossings``). ``make datasheet`` collects every row of the specification from the last sign-off run into the datasheet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 3-bit preset steps 0.1 V, so the best code can leave the ring 500 to 700 ps a period off, outside the mux capture, and the count reads as a failed calibration.
     - serious
     - 5-bit preset of 22.6 mV taps, 64-cycle windows for the last two bits, nearer of the last two codes, failure threshold of half a tap plus one count.
     - Logic bench cases ``kvco_low`` and ``kvco_high`` (180 and 420 MHz/V, 600 MHz midway between taps), ``preset_midway``, ``code_low_end`` and ``code_high_end`` (lock at code 0.3 of band 0 and at code 30.7 of band 15), row ``logic_bench``. Each locks in 15.43 to 17.05 us with no missed check (model). Row ``cold_start`` on the model fitted at each corner reads 15.43 us at worst, met (CI). The preset DAC itself is checked by ``bench/preset.sp`` (``preset_settling`` and its two crossing rows).
   * - R2
     - With no way to turn injection off, a fast ring waits at the mux and counts exactly 12 a period, so the band search never sees "too fast".
     - serious
     - ``inj_en`` is ANDed into sel, and the search counts with injection off.
     - ``bench/capture.sp`` prints the count with injection on and off in band 0. It reads 12 with injection on at tt, ss and ff and at both crossings (rows ``injection_count``, ``injection_count_cold`` and ``injection_count_hot``, met, CI). Logic bench cases ``speed_fast`` and ``speed_slow`` (model ring 5 % fast and slow) lock with no missed check, first errors -10.3 and -44.1 ps (model, row ``logic_bench``).
   * - R3
     - The loop gain range was misstated (0.076 at the extremes) and a trim vote right after a code change sees the old error, so the search can end 21 to 23 ps off.
     - serious
     - Icp 150 uA (G 0.11 to 0.61), 50 settling cycles before the trim, 24-cycle wait before each 16-cycle vote.
     - Logic bench cases ``gain_low`` (G = 0.11) and ``gain_high`` (G = 0.61), row ``logic_bench``. Both lock in 15.43 us with static errors of 0.0 and 2.4 ps and no missed check (model). ``bench/pfd_pump.sp`` runs the same binary search with one settled measurement a step: row ``static_phase_error`` reads 11.34 ps at worst (ss, 10 mismatch samples), met (CI).
   * - R4
     - A NAND mutex holds its grant only while the winning request lasts. fbgate ends with sel, so a bare mutex reads "reference first" for most of the period and the trim runs to a rail.
     - serious
     - The mutex decision is captured by a latch 150 to 250 ps after the later edge and held for the period.
     - ``bench/arbiter.sp`` at every corner with the real gates and a sel-like enable, feedback 20 ps early and late in both orders: the bit follows the sign at tt, ss and ff (row ``arbiter_sign``, met). The capture delay is 121 ps at ff, under the 150 ps aimed for.
   * - R5
     - refgate passed reference edges through standby while fbgate had none, so a stale UP met the pump at wake and cost 17 to 35 cycles.
     - serious
     - cmp_en gates both detector inputs and is low through standby. The restart pairs the first reference edge with the first natural edge.
     - Bench ``wake`` of ``make long``, the top on transistors through standby and the wake, at tt, ss and ff. Its figures ``wake_pulse_ns`` (longest pump pulse in the first two periods after the wake, at most 1 ns) and ``relock_cycles`` (at most 12), judged by rows of its own: 0.343 ns longest pulse and relock in 1 cycle at tt after 0.5 us of standby, against 2 cycles from the model for the same standby, met (``build/wake_tt_short``, extracted ring); ss and ff have not run to the end (``wake_run`` in ``signoff/pending``), recorded in "Long runs". The ``loop`` bench's settling run makes the same restart from the co-simulated logic, without the standby ahead of it.
   * - R6
     - A single-type follower cannot hold the dump node over 0.5 to 1.2 V, so steering nodes swing 0.5 V a pulse and the guard is 0.6 V off.
     - serious
     - Rail-to-rail unity-gain buffer of lvt devices, offset under 10 mV with mismatch.
     - ``bench/pump_range.sp`` sweeps vctrl 0.5 to 1.2 V at every corner. The guard stays within 3.8 mV (row ``guard_tracking``, met). The dump node was 18.8 mV off at ff in the first loop; with the zero resistor of lvt devices (X3) it stays within 4.1, 3.8 and 5.1 mV at tt, ss and ff (row ``dump_tracking`` and its crossing rows).
   * - R7
     - The sel path through tapbuf, a flop and a driver slows at ss and leaves an early capture window of 165 to 250 ps.
     - serious
     - sel is launched by one ring-rate flop, the early window is at least 400 ps at ss, and it is measured per corner for the model.
     - ``bench/capture.sp`` steps the reference early against the injected ring and prints ``w_early_ps`` at every corner. It reads 396.9, 382.7 and 337.1 ps at tt, ss and ff, 398.8 ps slow and cold and 360.8 ps fast and hot (CI). Rows ``capture_early``, ``capture_early_cold`` and ``capture_early_hot`` are missed and stand in ``signoff/pending``. The late window meets its 700 ps at every corner and crossing (``capture_late`` and its crossing rows, CI). See S3 and T2.
   * - R8
     - With the reference stopped the detector latches DN and the pump drains vctrl through the closed hold switch.
     - serious
     - refdet (retriggerable timer of 2 to 3 periods) opens hold and disables the pump.
     - ``bench/refstop.sp`` (``make long``) stops the reference for 2 us. With the pulse bound and the missed-reference latch vctrl moves 31.1 to 33.3 mV at tt, ss and ff against 5 mV (727 to 755 mV in the first loop), schematic. Row ``ref_loss`` is missed and stands in ``signoff/pending`` as ``ref_loss``, with the analysis in "Long runs". S1 shows that the drain is far faster than first estimated (30 mV/ns, not 20 mV/us).
   * - R9
     - A count-based lock detector fires on every sleep and needs 65 to 96 cycles to confirm relock.
     - serious
     - Phase-based lock from lockwin, frozen through standby, relock confirmed in 4 in-window cycles by cycle 12.
     - Logic bench cases ``sleep_plain`` (100 us of standby at 0.3 nA, relock 2 cycles after the wake) and ``sleep_offset`` (100 us that leave vctrl 40 mV low at G = 0.11, lost lock reported at the twelfth comparison as required), no missed check (model, row ``logic_bench``). Row ``relock`` on the model fitted at each corner reads 2 cycles at worst (tt and ff), met (CI). On transistors the ``wake`` bench of ``make long`` prints ``relock_cycles`` (R5): 0.343 ns longest pulse and relock in 1 cycle at tt after 0.5 us of standby, against 2 cycles from the model for the same standby, met (``build/wake_tt_short``, extracted ring); ss and ff have not run to the end (``wake_run`` in ``signoff/pending``).
   * - R10
     - An extracted ring runs at 0.45 to 0.8 of its schematic, so a ring sized to the range on the schematic misses it after layout.
     - serious
     - Estimated wire loads in the schematic, targets of 760 MHz at ss and 390 MHz at ff, 4-bit bank of steps no larger than 12%.
     - ``bench/ring.sp`` on the extracted ring at tt, ss and ff: lowest band 419.6 MHz at ff, highest band 730.3 MHz at ss, overlap 70.1 % at ss (rows ``range_low``, ``range_high`` and ``band_overlap``, met, CI). ``signoff/ring.toml`` holds ``range_high`` on the drawn ring alone, 752.5 MHz at ss_cold. The supply and temperature crossings are rows of ``bench/frozen.sp`` on the extracted ring, 206.8 to 752.4 MHz slow and cold and 386.5 to 994.7 MHz fast and hot at 1.71 V, met (CI). The passive crossings ran on the schematic only (``make crossings``), and their run on the extracted ring is ``crossings`` in ``signoff/pending``.
   * - R11
     - The trim nulls the error at the detector, but the spur depends on where the reference lands at the mux, and the two paths differ by an amount no trim sees.
     - serious
     - refbuf ends in a ring-stage replica, and the spur budget carries the untrimmed path terms (8 ps).
     - Row ``path_skew`` (``bench/paths.sp``, the mux and gate path differences in the loop's band, band 0 and band 15). It reads 6.1 ps at worst over tt, ss and ff and 7.53 ps fast and hot at 1.71 V, met, and 9.72 ps slow and cold, missed (``path_skew_cold`` in ``signoff/pending``), all CI. It was 73.7 ps at tt in the first loop. Row ``reference_spur`` from the ``loop`` bench's transistor run reads -44.3, -41.4 and -47.8 dBc at tt, ss and ff, met (CI).
   * - R12
     - A fixed 40-period run at the lowest gain leaves 7.6 ps of settling residue, which the spur reads as static error.
     - serious
     - Run until the model's error is under 2 ps, then 10 periods, or the two-run form above 30 minutes a corner.
     - The ``loop`` bench's settling run (co-simulated logic, behavioural ring, tapbuf and divider) lasts the periods that the fitted model needs to reach 2 ps, with an allowance for the restart, between 8 and 40. The transistor run then closes the loop for eleven periods and measures ten, and the bench prints each run's CPU and wall time. In the CI run row ``settled_window`` is met at tt, ss and ff (0.01, 2.30 and 0.04 ps), since every band plate starts at the supply (design failure note "Transistor ring creeps for hundreds of nanoseconds"). The loop took 150.1 of the run's 412.4 CPU-minutes (``ci_cpu`` in ``signoff/pending``).
   * - R13
     - A ring FoM of -150 dBc/Hz at 0.7 mW gives -92.9 dBc/Hz at 1 MHz, not -96.
     - minor
     - Ring budget 1.2 mW, -95 dBc/Hz.
     - The ``model`` bench's jitter estimate from the ring's ISF and simulated device noise, by source (rows ``jitter`` and ``jitter_low``): 1.39 ps at worst (ff), an estimate on the model fitted to the extracted ring, met (CI). The ring's L(f) at 1 MHz read -96.4, -98.8 and -95.9 dBc/Hz at tt, ss and ff on the model fitted to the schematic before the layout. The phase-noise measurement is ``measure/phasenoise.py``, tested in ``tests/test_phasenoise.py``.

Findings of the second read
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - A slow ring whose natural n4 edge comes 400 ps after the reference loses its feedback edge when sel closes a fixed time after the injected edge. UP then stays on and vctrl runs to the top.
     - serious
     - sel falls 200 to 450 ps after the injected edge, so it stays open past a natural edge up to about 400 ps late. Recovery from a lost edge on lost lock is a logic item.
     - ``bench/capture.sp`` prints ``slow_start_ok`` for a ring 400 ps late. It was clean at every corner in the first loop. With the second loop's capture bench it reads 0 at tt, ss and ff, because a natural edge 400 ps late lies just past the early window (337.1 to 396.9 ps, CI), so the row ``slow_start`` is missed and pending.
   * - Q2
     - The guard buffer sensed the pump's own output, which floats in standby, so the guard drifted and the reconnection step reached 28 mV.
     - serious
     - The pump has a sense input on the loop capacitor side of hold, and its idle output is tied to vguard.
     - ``bench/pump_range.sp`` (row ``guard_tracking``, guard within 10 mV). The ``model`` bench measures the standby leakage of pump, hold, preset and cloop together, and the reconnection step as pump_en and hold_n rise, at each corner. The droop over 100 us was 0.002, 1.835 and -0.014 mV and the reconnection step 2.47, 1.44 and 9.06 mV at tt, ss and ff (model fitted to the schematic before the layout). Both enter row ``relock``. Row ``standby_droop`` holds the droop within the hold's 0.3 nA budget (6 mV over 100 us), and the planted fault ``hold_pfet_gate_droop`` (the hold's capacitor-side pfet on hold_n) is judged on it. In the last CI run both are caught: the droop reads -135.6 mV at ss and row ``relock`` reads 60 cycles there (fault ``hold_pfet_gate``). In the run before, the same fault left relock at 11 cycles, under the row's 12, so the droop row holds the slip by itself. The ``wake`` bench of ``make long`` prints the droop on transistors: vctrl rose 0.24 mV over 0.46 us of standby at tt (``build/wake_tt_short``, extracted ring).
   * - Q3
     - The divider reset could be released on the same reference edge that clocks the divider, so the first period can start one ring cycle off.
     - serious
     - The release is moved clear of both reference edges (3 ns after the idle falling edge in the loop run). S4 shows that the logic needs a retiming flop inside the divider to do this.
     - ``loop`` counts 12 ring cycles in every period of both runs. Rows ``release_cycles``, ``restart_margin`` and ``release_feedback`` of ``bench/capture.sp`` release rst_n from kit flops on either reference edge at tt, ss and ff, and the first two also run at both crossings, met (CI). The ``flow`` bench times the logic's paths at its slow and fast corners (rows ``route_violations``, ``slack_slow`` and ``slack_fast``): 0 violations, slack 0.618 ns at the slow corner and 0.158 ns at the fast corner, met (``signoff sim`` of the bench, 23 December 2026; ``doc/logic_flow.rst``).
   * - Q4
     - Codes calibrated at one temperature leave too little tuning range when the die warms from -40 to 125 C with the codes frozen.
     - serious
     - The starving bias cancels most of the drift (U1), and the band steps, the tuning slope and the band search's choice of the nearer of two bands leave room for the rest (W4).
     - Row ``frozen_band`` (``bench/frozen.sp``): the band and preset that the logic's search picks at one temperature end lock at the other with 67.3 mV to spare at worst (ff), met (CI). The same bench gives the crossing rows ``cross_cold_*`` (ss, 1.71 V, -40 C) and ``cross_hot_*`` (ff, 1.71 V, 125 C).
   * - Q5
     - The duty bench fed the divider from a clean source, so the ring's and tapbuf's duty error never reached the div3 figure, and nothing printed clk600's duty.
     - serious
     - The divider bench is driven by the transistor ring and tapbuf with mismatch in all three, and prints the clk600 duty.
     - ``bench/divider.sp`` prints ``duty_pct`` and ``clk600_duty_pct`` over 20 mismatch samples at every corner. In the first loop the 200 MHz duty reached 47.67 % at ss and clk600 46.5 to 53.8 %. After U4 both rows are met at every corner.

Findings on the changes made while building
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With the reference stopped low, n4's natural edge latches DN about 20 ns later and refdet trips only at 40 to 60 ns, so DN runs 20 to 40 ns and vctrl falls 0.6 to 1.2 V (150 uA into 5 pF is 30 mV/ns).
     - serious
     - Every detector pulse ends at a bound timed from the bias, and from the second compared pair after a release a bound that ends DN alone sets the missed-reference latch (U5, V1, Z3). The preset is not applied again (V2).
     - ``bench/refstop.sp`` of ``make long`` at tt, ss and ff with the fix: vctrl moves 31.1 to 33.3 mV, mostly one bounded DN pulse, against 727 to 755 mV before the fix (schematic, row ``ref_loss``, pending). ``bench/pfd_bound.sp`` holds the bound and the latch at every corner (rows ``pulse_bound``, ``bound_window``, ``ref_missed`` and their crossing rows, met, CI).
   * - S2
     - hold_n and pump en follow ref_lost back up before the logic has taken a clock, while the divider's dynamic state may have decayed.
     - serious
     - ref_lost sets a flag without a clock, which holds inj_en, cmp_en, pump_en and hold_n low until the sequencer has parked the loop in STANDBY and seen the reference back for 4 cycles.
     - Logic bench cases ``ref_stuck_high`` and ``ref_stuck_low``, in which the model's timer drops ref_lost 0.1 ns after the first returning edge: loss flagged, one restart, relock 5 cycles after the return, no missed check (model). ``first_pair_loss`` and ``lost_twice`` cover a loss during the restart (row ``logic_bench``). Row ``ref_loss_clear`` of ``make long``: ref_lost clears at the restart at tt, ss and ff (schematic).
   * - S3
     - tapbuf's delay (145 to 236 ps at ss) comes out of both ends of the sel window if sel is timed from clk.
     - serious
     - Every sel delay is referred to n0, with tapbuf's delay in the budget.
     - ``bench/capture.sp`` measures the window from n0 at every corner.
   * - S4
     - A logic release of rst_n on the falling reference edge races the clk edge that the same reference edge makes through the waiting ring.
     - serious
     - The divider retimes the release on clk's rising edge (W1).
     - Rows ``release_cycles``, ``restart_margin`` and ``release_feedback`` of ``bench/capture.sp``, with releases from kit flops on either reference edge, at tt, ss and ff.
   * - S5
     - Raising cmp_en while n4 and sel are high makes a false feedback edge 7 ns before the injected edge.
     - minor
     - pump_en rises half a reference period before the injected edge, and cmp_en and hold_n on the next rising edge of ref_in. cmpsync passes cmp_en to both gates only once ref is low (X7).
     - Rows ``enable_runt`` and ``enable_edges`` (``bench/cmpsync.sp``) at tt, ss and ff, with ``enable_runt_cold`` and ``enable_runt_hot`` at the crossings: 0.76 mV at worst, met (CI). The logic bench's model counts a cmp_en rise while ref is high as an error of the restart order (row ``logic_bench``), and the ``loop`` bench's settling run takes the order from the co-simulated logic.
   * - S6
     - With hold closed and the pump disabled, the buffer's offset drives cloop through the tie switch.
     - minor
     - The pump's tie switch closes only while its enable and hold_n are both low, and the logic's model counts a closed hold with the pump disabled as a restart-order error.
     - The logic bench's model counts a closed hold with the pump disabled as an error of the restart order, and every case must end with none (row ``logic_bench``).

Findings on the divider's select as built
-----------------------------------------

The divider makes sel as a gated clock: a falling-edge flop arms it in the eleventh ring cycle, and sel then follows clk's rising edge R12 and its falling edge F0 (the injected edge) through two gates. It holds sel high while rst_n is low.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - refbuf inverts, so a release of rst_n from a register on ``ref_in``'s rising edge lands while clk is still low (262 ps ahead of clk at ff and tt in a restart check). sel drops, the divider counts the next edge, and the first period holds 11 ring cycles, a DN pulse of about 1.67 ns.
     - serious
     - The divider retimes rst_n on clk's rising edge (W1). The logic releases rst_n on the falling edge of ref_in at the end of PARK (Y1), raises pump_en half a period later, and cmp_en and hold_n a period after that, so the first compared pair is the first reference edge and the first natural edge.
     - Rows ``release_cycles`` and ``restart_margin`` at tt, ss, ff and both crossings, met (CI). The ``loop`` bench's settling run drives the restart from the co-simulated logic, and the logic bench's model counts a release in the high half of ref_in as an error of the restart order (row ``logic_bench``).
   * - T2
     - The early capture window is 225, 112 and 323 ps at tt, ss and ff, short of 400 ps at every corner. At ss a 300 ps early first error grows to 567 ps before it shrinks, and an error past about 730 ps is not injected cleanly.
     - serious
     - sel's rising edge is taken from n4's falling edge ahead of tapbuf, gated by the armed flop. The window is now limited by the mux stage's slow rise, not by sel.
     - Row ``capture_early`` of ``bench/capture.sp``: 396.9, 382.7 and 337.1 ps at tt, ss and ff (CI), missed and pending with its three attempts.
   * - T3
     - The ring runs about 13% slow for its first 5 to 7 ns after en rises, so a wake with en only 9.5 ns ahead of the injection slips 95 to 221 ps in the first period.
     - minor
     - Raise ring en at least one reference period before the release. The loop run raises it ten periods ahead.
     - The ``model`` bench times the ring's first twelve cycles with en one period ahead of the release against the settled cycle: 18.3, 55.8 and 5.3 ps at tt, ss and ff (model fitted to the schematic before the layout). Row ``relock`` adds that drift to the first period. At a wake the logic raises ring_en 1.5 periods ahead of the release, and the logic bench's model counts a release less than a period after ring_en as an error of the restart order. The ``wake`` bench of ``make long`` runs the logic's own order on transistors (R5): 0.343 ns longest pulse and relock in 1 cycle at tt after 0.5 us of standby, against 2 cycles from the model for the same standby, met (``build/wake_tt_short``, extracted ring); ss and ff have not run to the end (``wake_run`` in ``signoff/pending``).

Findings on the first loop as built
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The ring's frequency at fixed codes rose about 30 % from -40 to 125 C, because both of its currents rose with temperature. At ss and 1.71 V the band chosen at 125 C spanned 364 to 567 MHz at -40 C, and the bottom band missed 450 MHz fast and hot at 1.71 V (461.7 MHz).
     - serious
     - New starving bias (``starve``): vctrl less a tap of a resistor string over res_high_po through lvt followers whose threshold shifts cancel, plus a small PTAT floor. Heavier upper band bits. See the ring bias note.
     - Row ``frozen_band`` (``bench/frozen.sp``, the logic's band search at one temperature end, lock point at the other): 67.3 mV to spare at worst (ff), met (CI). On the schematic the margin was 243.1, 83.5 and 53.8 mV at tt, ss and ff. Crossing rows ``cross_cold_*`` and ``cross_hot_*`` are met (CI). The passive crossings run outside CI with ``make crossings`` and have run on the schematic only (``crossings`` in ``signoff/pending``).
   * - U2
     - refbuf's replica and the paths bench were both in band 8 while the loop ran in band 10 or 12, so the detector did not see the skew of the mux's two paths (73.7 ps at tt; spur -31.0 dBc).
     - serious
     - refbuf now carries four copies of a ring stage with a bank switched by the band bits and n4's loads. The mux's select handover is make-before-break (X2).
     - Row ``path_skew`` (``bench/paths.sp``, worst of the loop's band, band 0 and band 15), met at tt, ss, ff and fast and hot, and missed slow and cold at 9.72 ps (``path_skew_cold``, pending), CI. Row ``reference_spur`` from the loop's transistor run at tt, ss and ff, -41.4 dBc at worst (ss), met (CI).
   * - U3
     - The loop run's preset was chosen from ring runs inside the ring's 25 ns start-up drift, so it started 0.9 to 1.4 ns from lock, and ss had not settled in 28 periods.
     - serious
     - Two-run form: a settling run with a behavioural ring, tapbuf and divider fitted at the corner, run to the model's 2 ps, then ten periods on transistors from its vctrl. The settling run co-simulates the logic (d_cosim with Icarus). Ring frequencies are measured 30 ns after en, and the preset taps scale with the supply (X9).
     - ``loop`` bench prints the errors of every period of both runs at tt, ss and ff.
   * - U4
     - The 200 MHz duty missed at ss (47.67 % as mean - 3 sigma), with a sigma larger than the 600 MHz spread explains.
     - serious
     - Mismatch given to one block at a time: tapbuf's first stage and the output buffers held the largest shares. Both were resized, with the divider's evaluate devices.
     - Rows ``div3_duty`` and ``clk600_duty`` (``bench/divider.sp``, 20 samples a corner): met at tt, ss and ff.
   * - U5
     - A lost reference drained vctrl at 30 mV/ns until refdet fired 45 to 55 ns later, and the clock stopped at the mux.
     - serious
     - A self-timed bound on every pump pulse, a missed-reference latch, and ref_lost opening hold, disabling the pump and taking injection off, so the ring runs free. The logic wakes through the standby restart without the preset.
     - ``bench/refstop.sp`` of ``make long`` at tt, ss and ff (row ``ref_loss``, missed and pending, and ``ref_loss_clear``, met, schematic). Logic bench cases ``ref_stuck_high``, ``ref_stuck_low`` and ``first_pair_loss`` (row ``logic_bench``). Rows ``pulse_bound`` and ``ref_missed`` of ``bench/pfd_bound.sp`` (CI), and the planted fault ``pfd_miss_wrong_side``, which ``ref_missed`` catches (CI).
   * - U6
     - make check took 707 CPU-minutes on a loaded machine, so a 2-core machine would pass CI's 120 minutes.
     - serious
     - The divider and pump benches no longer search in every sample, the ring bench steps bands inside one transient, and the loop uses the two-run form.
     - ``.ci/run`` prints the CPU time of make check and of every bench. The last CI run, the first on the extracted ring, took 359.1 CPU-minutes against the 150 that a 2-core machine allows (``ci_cpu`` in ``signoff/pending``).
   * - U7
     - The loop run left clk600 and clk200 unloaded, so power left out the output buffers' load.
     - serious
     - Both outputs drive 0.2 pF in every run that has them.
     - Row ``power`` (``power_mw`` of the loop's transistor run at tt): 4.34 mW with both outputs into 0.2 pF, met (CI).

Findings on the repairs planned for the first loop
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - With ref stuck, the mux holds n0 once sel rises, so a window that ends on sel never closes and DN stays on until refdet trips.
     - serious
     - One-shot bound from the bias on every pump pulse, and injection off on a missed reference.
     - Rows ``pulse_bound``, ``bound_window``, ``bound_lock``, ``ref_missed`` and ``ref_missed_clear`` of ``bench/pfd_bound.sp`` at every corner, with ``pulse_bound_cold`` and ``bound_window_hot`` at the crossings, met (CI). ``bench/refstop.sp`` of ``make long`` at tt, ss and ff (row ``ref_loss``, pending).
   * - V2
     - Re-applying the calibration preset after a lost reference starts up to 1.8 ns a period from lock once the die has warmed.
     - serious
     - vctrl is kept on cloop (hold open) and the wake is the standby restart.
     - Logic bench cases ``ref_stuck_high`` and ``ref_stuck_low``: relock in 5 cycles after the return with the codes kept and the preset not applied again, no missed check (model, row ``logic_bench``).
   * - V3
     - The frozen-band row leaves about 3 % for temperature at ss.
     - serious
     - Drift budgeted with the band steps and the tuning slope (see W4).
     - Row ``frozen_band``, 67.3 mV to spare at worst (ff), met (CI).
   * - V4
     - Copies of the mux paths ahead of fbgate would delay the feedback edge while sel still ends fbgate, so the arbiter and lockwin lose their grant.
     - serious
     - No copy ahead of fbgate: the replica in refbuf is switched with the band bits instead.
     - Row ``arbiter_sign`` at every corner and its crossing rows.
   * - V5
     - The loop run to 2 ps with a step and the repeated 48-point ring table would overrun the CPU budget.
     - serious
     - Two-run form with the step inside the transistor periods, and characterisation of the loop's band and its neighbours only.
     - ``.ci/run`` prints the CPU time of each bench. The loop took 123.1 of the 359.1 CPU-minutes of the last CI run (``ci_cpu`` in ``signoff/pending``).

Findings on the changes of the second loop
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Retiming rst_n on the wrong clk edge can deadlock the restart: in reset clk has no edges until the injected one.
     - serious
     - rst_n is retimed on clk's rising edge and sel is held high through clk until the injected edge, so a release that misses its edge starts one period later. The falling-edge form suggested first made sel fall too late at tt.
     - Rows ``release_cycles`` (12 ring cycles for a release on either reference edge), ``restart_margin`` and ``release_feedback`` of ``bench/capture.sp``: met at tt, ss and ff.
   * - W2
     - If sel had a fixed width, the early and late capture windows could not add up to more than about 833 ps.
     - serious
     - sel falls on the injected clk edge, so the late window is bounded by the reference period. The early window is bounded by the mux stage's slow rise, not by sel.
     - ``bench/capture.sp`` prints ``w_early_ps``, ``w_late_ps`` and ``w_sum_ps``. The early window reads 337.1 to 396.9 ps at tt, ss and ff (``capture_early`` missed, pending), and the late window meets its 700 ps at every corner and crossing (CI).
   * - W3
     - A V-to-I of one poly resistor follows the resistor's temperature coefficient.
     - serious
     - res_high_po sets every current of the new bias. Note that ngspice applies no temperature coefficient to res_xhigh_po, so the first ring's drift came from the lvt threshold and the PTAT floor.
     - ``bench/starve.sp`` prints the stage current at three vctrl values and three temperatures.
   * - W4
     - With 12 % steps, 180 MHz/V and 6 % of drift the frozen-band row cannot pass at ss.
     - serious
     - Steps of at most 11.9 %, a tuning slope of 312 to 373 MHz/V, the band search keeps the nearer of the last two bands, and the drift is centred between ss and ff.
     - Row ``frozen_band``: met at tt, ss and ff.
   * - W5
     - A settling run on a behavioural ring hands over a vctrl that is off by the fit's error, so the transistor run does not start in lock.
     - serious
     - The behavioural ring is calibrated at the run's own time step against the measured tuning, and the transistor run prints every period's error.
     - ``loop`` bench: first errors of the transistor run printed at every corner.
   * - W6
     - A largest-difference agreement figure cannot catch a model with half the loop gain at G = 0.11.
     - serious
     - step_error_pct is taken after the step, against the transistor response, with the model started from the transistor's own error.
     - ``tests/test_model.py``: half G reads over 40 % at G of 0.11, 0.3 and 0.61, in both orders.
   * - W7
     - The transistor run's trim state was not defined.
     - serious
     - The transistor run takes the trim code that the logic's trim search reaches on the model fitted at the corner (Z1).
     - The ``loop`` bench prints that code (``trim_code``) and the measured window's settled error (``window_static_ps``), and its log gives the settling run's static error.
   * - W8
     - One bounded pulse moves vctrl 8.4 mV at 105 uA and 400 ps, not 12 to 25 mV.
     - minor
     - The model takes the pump current and the measured bound at each corner.
     - The ``model`` bench measures the bound and its window at each corner, and a pair beyond the window delivers one whole bounded pulse in the model. One bounded pulse moves vctrl 23.9, 30.3 and 19.6 mV at tt, ss and ff (``bench/pfd_bound.sp``, schematic, recorded in "Long runs"), and ``make long`` prints the whole move of a lost reference (R8).

Findings while building the second loop
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The trim spanned -16 to +15 steps of 1 % of Icp, so an untrimmed +30 ps at a 200 ps reset overlap needed exactly the top code; the arbiter's vote there is a tie, and the search ended at the rail and flagged a failed calibration. At ff the 160 ps overlap gave only +24 ps of range.
     - serious
     - Trim unit of 1.2 % of Icp (fixed part 80.8 %): -38 to +36 ps at 200 ps, and one code off is 2.4 ps. A 1.5 % unit left 3 ps and failed the trim cases.
     - Logic bench cases ``trim_up`` and ``trim_down`` (row ``logic_bench``); ``static_phase_error`` of ``bench/pfd_pump.sp``.
   * - X2
     - When sel rose, the feedback path's pull-up in the mux turned off at once while the reference path's waited for selb from a 0.65/1.3 um inverter. n0 sat 0.08 to 0.28 V low before the injected edge, which left early: path skew 57 to 72 ps.
     - serious
     - Make-before-break handover: a 4/8 um select inverter, and the feedback path's select pfet driven through a second 4/8 um inverter, so the reference pull-up turns on first.
     - Row ``path_skew``; rows of ``bench/capture.sp`` (the early window grew to 379 to 394 ps).
   * - X3
     - The dump buffer's Miller zero was a transmission gate of standard devices, which opens near 1 V at cold corners (0.33 MOhm at ff, 6.3 MOhm at ss cold), so the buffer rang and the dump node was 18.8 mV off at ff.
     - serious
     - Both zero devices lvt: 5.2 to 29 kOhm over 0.5 to 1.2 V at every corner.
     - Rows ``dump_tracking``, ``dump_tracking_cold`` and ``dump_tracking_hot`` of ``bench/pump_range.sp``.
   * - X4
     - At ss, 1.71 V and -40 C the arbiter read the reference first for feedback 20 ps early: the mutex resolved, but its capture flop had about 60 ps of setup.
     - serious
     - Grant inverters doubled and the capture flop's master widened.
     - Rows ``arbiter_sign_slow_cold`` and ``arbiter_sign_fast_hot`` of ``bench/arbiter.sp``.
   * - X5
     - The missed-reference latch also fires when the ring is more than the pulse bound fast, as after a restart with a 700 ps error, so the logic sees a lost reference.
     - minor
     - The logic counts a reference loss in the first cycles of a wake as a failed wake and recalibrates after two; the cold start then takes 25.3 us in that case.
     - Logic bench cases ``trim_start_early`` (loop closed 700 ps fast, locked in 25.35 us through one fresh calibration), ``lost_twice_fast`` (calibration failure flagged) and ``beyond_bound_*`` (row ``logic_bench``, model), and the design failure note "Restart with the ring 700 ps fast reads as a lost reference".
   * - X6
     - An early reference is injected with more correction than the model assumes: the injected edge comes 100 to 150 ps sooner after it than after a reference that the ring waits for (about 30 % more correction at 300 ps early at tt, 45 % at ss).
     - minor
     - Not fixed. The model carries only the capture limit, one cause of the model_agreement miss. The model now also carries the ring's lag behind a vctrl step, measured at each corner (5.6, 6.9 and 4.7 ns at tt, ss and ff), which brought tt from 30.6 % to 17.8 % and left ss at 49.7 %.
     - Row ``model_agreement`` of the loop bench: 8.25, 13.36 and 8.87 % at tt, ss and ff, met (CI, Z1, Z2). ``tests/test_ring_lag.py`` tests the lag's measurement.
   * - X7
     - With the logic co-simulated in the settling run, cmp_en rises a clock-to-output delay after ref_in's rising edge, while ref falls only after refbuf's input inverter and four starved stage copies. refgate passes a false edge, the detector's bound ends a lone UP and then a lone DN pulse, the missed-reference latch sets, and the loop opens on a lost reference (CI run at tt, ss and ff: two gated reference edges where 21 were expected).
     - serious
     - New block ``cmpsync`` between cmp_en and both gates: its output rises only while ref is low, holds while cmp_en is high and falls with cmp_en, so the logic's timing is unchanged (design failure note "Detector enable gave refgate a false reference edge").
     - ``loop`` bench with the logic co-simulated: twelve ring cycles in every period of the settling run, and locked at tt, ss and ff (rows ``lock`` and ``lock_typical``, met, CI). Rows ``enable_runt`` and ``enable_edges`` hold cmpsync by itself (Y2).
   * - X8
     - In the settling run with smooth-source controls at tt, sel rose 0.6 ns after the first compared reference edge, so fbgate missed the natural edge. A lone feedback edge came 10.9 ns later, the pulse bound ended its DN pulse, the missed-reference latch set, and the loop opened (one feedback edge in 23 periods). The behavioural divider raises sel a fitted delay after clk (1.54 ns at tt), while the new divider raises it from n4's fall ahead of clk, which is the likely cause (not confirmed).
     - serious
     - The behavioural divider launches sel from the falling clk edge that starts the last cycle, and the fit takes sel's delay from the falling clk edge before it (696 ps at tt). The cause was confirmed: the old fit had added 1539 ps to an edge a cycle late (design failure note "Behavioural divider raised sel a cycle late").
     - ``signoff sim signoff/thalm.toml loop --corner tt``: twelve cycles in each of the settling run's periods. Rows ``lock``, ``lock_typical`` and ``power``, met at tt, ss and ff.
   * - X9
     - The loop bench and the model placed the preset taps at their 1.8 V voltages at every corner, though the taps are ratios of vdd. At ss (1.71 V) the chosen tap lay below the lock point and the run started about 228 ps slow where the bench predicted 285 ps fast; at ss and ff the settling run lost a feedback edge and the bench stopped.
     - serious
     - The bench and the model scale the taps by vdd / 1.8 (design failure note "Loop bench placed the preset taps at 1.8 V at every corner").
     - ``tests/test_loop.py`` tests the scaled preset code; ``loop`` bench at ss and ff.
   * - X10
     - The loop bench released rst_n 3 ns after ref's falling edge, while clk was high and static, so the divider's retimed release waited a whole reference period and the detector's first pair closed a short period: the transistor run's first error was -228.6 ps at tt.
     - minor
     - inj_en rises in ref's low half one period earlier and rst_n 1 ns ahead of ref's falling edge, while clk is low and static ahead of the retiming edge, where the logic's release also lands (design failure note "Loop run released the divider after the edge it retimes onto"). First error -31.3 ps at tt.
     - ``loop`` bench: the errors of every period of both runs are printed.
   * - X11
     - With d_cosim's output delay at 10 ps, the co-simulated settling run at ff printed "XSPICE time is behind vtime" at a control edge, the behavioural divider's sel fell while its reset was held, and the run saw one gated reference edge where 15 were expected. The deck locked under ngspice's default start-up file and failed under the sign-off's (ngbehavior=hsa).
     - serious
     - The loop bench gives d_cosim an output delay of 1 ps; 100 ps failed the same way (design failure note "Co-simulated logic ran ahead of XSPICE at ff"). The cause inside ngspice was not found.
     - ``signoff sim signoff/thalm.toml loop --corner ff``, and the same at tt and ss.

Review of the changes made while building the second loop
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - The logic launched rst_n from the rising edge of ref_in, and the divider retimes it on the clk edge that follows that edge by 0.94 to 1.04 ns. A kit flop and buffer leave 0.32 to 0.58 ns of that, before any clock tree. With rst_n 0.88 ns late at tt (0.90 ns at ss, 0.86 ns at ff) the count starts a period late, cmp_en still rises one period after the release, fbgate passes n4 while the ring is still slaved, and the pulse bound ends a lone DN pulse: ref_lost sets and vctrl drops 24 to 29 mV, on every wake. No bench showed it, because the co-simulated logic reaches the top 0.28 ns after ref_in, the behavioural divider releases at once, and the transistor run releases 1 ns ahead of ref_in's rising edge.
     - serious
     - rst_n now rises on the falling edge of ref_in at the end of PARK, half a period before pump_en, so it has about 9 ns before the retiming edge. Its fall is unchanged. The settling run's behavioural divider now also retimes its release on clk's rising edge (design failure note "Behavioural divider released at once").
     - The model in the logic bench counts a restart whose release comes in the high half of ref_in as an error of the restart order (row ``logic_bench``), and the ``loop`` bench takes its restart from the co-simulated logic. The review's transistor runs with rst_n delayed were made outside the project. The ``wake`` bench of ``make long`` makes the wake on transistors (R5), 0.343 ns longest pulse and relock in 1 cycle at tt after 0.5 us of standby, against 2 cycles from the model for the same standby, met (``build/wake_tt_short``, extracted ring); ss and ff have not run to the end (``wake_run`` in ``signoff/pending``). The ``flow`` bench times the logic's paths at its slow and fast corners (rows ``route_violations``, ``slack_slow`` and ``slack_fast``): 0 violations, slack 0.618 ns at the slow corner and 0.158 ns at the fast corner, met (``signoff sim`` of the bench, 23 December 2026; ``doc/logic_flow.rst``).
   * - Y2
     - No bench or fault holds cmpsync by itself: the block benches drive cmp_en straight into the gates, so a swapped ref input or a broken keeper would show only in the loop run. The review's sweep of cmp_en from 1.9 ns before to 1.5 ns after ref's fall (tt, ss, ss cold and ff hot at 1.71 V, slowest ref edge) found no runt on refgate and cmp_on 200 to 420 ps after ref's mid-swing, and cmpsync's load moved path skew by at most 0.6 ps.
     - minor
     - A short bench of its own, ``bench/cmpsync.sp``: a 600 ps reference fall, cmp_en rising from 1.9 ns before to 1.5 ns after it, both gates loaded as at the top. At tt it prints a 0.47 mV peak on refgate, and 1828 mV with cmpsync replaced by a wire.
     - Rows ``enable_runt`` and ``enable_edges`` at tt, ss and ff, and ``enable_runt_cold`` and ``enable_runt_hot`` at the crossings: 0.76 mV at worst, met (CI).
   * - Y3
     - The documents and the logic bench's model still described the race that cmpsync removes: cmp_en rising "while ref and sel are low", smooth-source controls in the settling run, and cmp_en straight into the gates in the block diagram.
     - minor
     - The README, the logic's README and the model's comment now describe cmpsync and the co-simulated run.
     - No test; the texts were rewritten.
   * - Y4
     - The ring's lag changes the predicted step errors by at most 3.6 % of the step at G = 0.11 and 15 % at G = 0.61, so it can't close the 54 % miss at ss. The deck that measures the lag drives vctrl through about 10 kOhm and reads 5.66 ns at tt, against 5.34 ns with vctrl on 5 pF kicked by a pump-sized pulse.
     - minor
     - Not fixed. Measure the lag with a pump-sized kick at the lock point, and carry the pump's delivered charge into the model.
     - Row ``model_agreement`` is met at tt, ss and ff without these (8.25, 13.36 and 8.87 %, CI). The lag is still measured through about 10 kOhm, and the pump's charge in the loop is still 7 to 14 % short of the pump bench's (design failure note "Model's loop capacitance left out the blocks on vctrl").

Review of the logic, the model and the corners
----------------------------------------------

The loop as built after the logic, the model and the corners was read block by block with its loop waveforms at tt, ss and ff, and the loop bench was run at the two crossings. These are its findings and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Z1
     - The spur and the power were taken over pairs 1 to 5 of the ten-period transistor run, with the trim at 0, where the errors still carried the restart (-140.5 ps at ff). The spur estimated from the same edges moved by 7 to 17 dB with the window.
     - serious
     - The transistor run takes the trim code that the logic's trim search reaches on the model fitted at the corner (-2, +4 and -4 at tt, ss and ff), closes the loop for eleven periods from the settling run's vctrl, and takes lock, spur and power over the ten periods after them, ahead of the step. The loop bench prints that window's errors and how far its first error lies from the error the window settles to.
     - Row ``settled_window`` (first window error within 3 ps of the settled error) at tt, ss and ff; rows ``lock``, ``reference_spur`` and ``power`` over the window. ``settled_window`` is met at tt, ss and ff (0.01, 2.30 and 0.04 ps; the ss window runs from -0.8 to 1.5 ps) once the band plates start at the supply (CI, design failure note "Transistor ring creeps for hundreds of nanoseconds"). ``lock``, ``reference_spur`` (-35.64 dBc at worst, ss) and ``power`` (4.31 mW) are met (CI).
   * - Z2
     - The step comparison started the model from a drifting transistor error, the model had no term for the injected edge's dependence on how early the natural edge came, and its W was the time by which sel rose ahead of the natural edge (568.7 ps at tt) rather than the capture bench's 347.1 ps.
     - serious
     - Both responses are taken from lock against their own mean over the three periods before the step, the model starting in its own lock. The figure is the worse of two sequences: the errors, and the natural intervals (injected edge to the next natural edge), which carry the pump, the lag and the ring alone. The model carries ``injection_slope`` in ``model/equations.py`` and ``tb/thalm_model.sv`` with one equation, measured per corner by stepping the reference period by up to 150 ps either way against the open-loop injected ring. It reads 0.031, 0.051 and 0.036 ps per ps at tt, ss and ff, not the 0.2 estimated from the earlier transistor run, and the closed transistor run shows the injection delay moving by about 0.02 ps per ps. W and the late window now come from the capture testbench's own deck run inside the model bench.
     - Row ``model_agreement``: 8.25, 13.36 and 8.87 % at tt, ss and ff, met (CI, Z1). On the schematic it read 8.1, 12.5 and 15.9 %, and 11.6, 13.6 and 20.9 % with the loop capacitor alone as the model's capacitance. The model now takes every capacitance on vctrl, measured on the whole top (design failure note "Model's loop capacitance left out the blocks on vctrl"). Tests in ``tests/test_model.py``: a model with half the true G reads over 40 % in both orders and with or without the injection term, a model without the term or with its sign swapped reads over 20 %.
   * - Z3
     - A first pair after a release more than the bound's window fast ended DN at the bound, set the missed-reference latch and parked the loop in standby with the reference still running (690 ps fast in a co-simulated settling run at ff, 1.71 V, 125 C).
     - serious
     - refdet arms the latch at the end of the first gated reference pulse after rst_n rises (design failure note "Fast first pair after a restart reads as a lost reference"). The bound still ends the first pulse, and the timer still sees a real loss. A cold start that loses the reference twice in CLOSE or SETTLE reports a failed calibration (note "Cold start that keeps losing the reference searches the band without end"). The model's latch and pair charge use the bound's window, measured per corner, and a pair beyond it delivers one whole bounded pulse, as the pulse bound testbench shows.
     - Rows ``ref_missed_first_pair`` and ``ref_missed_second_pair`` at every corner and both crossings (``pfd_bound``); logic bench cases ``restart_residue_*`` and ``beyond_bound_*`` with the fit of tt, ss, ff and both crossings, ``lost_twice``, ``lost_twice_fast`` and ``first_pair_loss`` (row ``logic_bench``). The logic bench's results record one missed check in ``beyond_bound_cold`` (an escape from the capture), because the slow and cold bound (1167.6 ps) outlasts the late window there (1062.3 ps). Co-simulated settling runs at ff, 1.71 V, 125 C with the preset aimed 350 and 480 ps fast lock with no reference loss, recorded in "Long runs", section "Fast first pair after a restart".
   * - Z4
     - The settling run set vctrl on the tap with the bias off, so the hold switch's guard sat near the supply and leaked about 2.8 uA into the loop capacitor fast and hot, leaving vctrl 55 mV high at the release.
     - serious
     - The bench holds bias_en high from the operating point until the co-simulated logic raises its own, so the run starts in the calibrated state with vctrl on its tap. With the bias on, ring_en moves vctrl by 0.03 mV and preset_en by 0.42 mV at tt (the latter the approach to the string's own tap), so neither enable kicks a wake. Standby keeps the bias on.
     - The settling run prints vctrl at the release against the tap (-3.96, -4.09 and -4.76 mV at tt, ss and ff: the code changes from 0 in the same cycle as preset_en rises, and the settling run cuts the logic's preset wait to two periods). Rows ``ring_enable_kick`` and ``preset_enable_kick`` of ``make long`` (``bench/enable_kick.sp``): at most 0.038 and 0.540 mV at tt, ss, ff and fast and hot, met (schematic). The ``wake`` bench of ``make long`` follows vctrl through standby and the wake on transistors (R5): the hold's opening step of -7.57 mV, the wake's +1.45 mV and the reconnection's +5.57 mV at tt (``build/wake_tt_short``, extracted ring).
   * - Z5
     - The model's ring search measured five cycles in a 16.7 ns window, too short for the slow bands at ss, 1.71 V, -40 C, so the loop bench stopped there before it started.
     - serious
     - The search window holds six rising edges of a 170 MHz ring; the sweep, which stays near 600 MHz, holds those of a 300 MHz ring.
     - ``tests/test_model_fit.py``: the search on a ring whose band 8 is too slow for the old window finds the band nearest 600 MHz, and a window too short for the ring fails. Loop bench at ss, 1.71 V, -40 C outside CI.
   * - Z6
     - The range rows will not survive extraction: the top band is 787.2 MHz at ss and 796.4 MHz slow and cold, so at 0.8 of the schematic no band holds 600 MHz at ss.
     - serious
     - Sized on the extracted ring. The first drawing reached 556 MHz at ss and 547 MHz slow and cold (0.71 and 0.69 of the schematic). The ring nodes now take spaced channel tracks and the starving mirror is 1:16, which gives 730.3 MHz at ss and 752.3 MHz slow and cold with the bottom band at 419.5 MHz at ff (design failure note "Extracted ring short of its top band", "Ring layout").
     - Row ``range_high`` of ``signoff/ring.toml`` at tt, ss, ff and ss_cold on the extracted ring (752.5 MHz at ss_cold), and the range, crossing and frozen-band rows of ``signoff/thalm.toml`` on the extracted ring (730.3 MHz at ss), met (CI).
   * - Z7
     - refbuf's copy stages keep their estimated loads while the extracted ring's nodes grow, so the path skew returns (7.46 ps fast and hot against 8, 8.13 ps with high passives).
     - serious
     - refbuf's copy stages carry the extracted ring's loads as lumped capacitors: 15 fF on each copy node (the extracted n1 to n4 carry 13.9 to 16.3 fF of wiring), 12 fF and 6 fF on the starving drains.
     - ``paths`` and the spur on the extracted ring at tt, ss, ff and both supply and temperature crossings (CI). The skew reads 6.1 ps at worst over the corners and 7.53 ps fast and hot, met, and 9.72 ps slow and cold, missed (``path_skew_cold`` in ``signoff/pending``). ``make crossings`` on the extracted ring reads 6.71 ps at ss with low passives and 3.63 ps at ff with high passives. Slow and cold the excess is in the mux, where the reference path's q0rd is charged only after sel rises, not in refbuf's copy (design failure note "Path skew slow and cold comes from the mux, not from refbuf").

Review of the changes for the logic, the model and the corners
---------------------------------------------------------------

The plan's section on these changes, with the way each was to be built, was given to a fresh reviewer before it was built, with the specification and nothing else of the project. The reviewer worked the cases by the plan's own numbers and simulated nothing of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AA1
     - A comparison that divides by the largest transistor response would divide by the stepped period itself, which the step fixes in both sequences, so a model with no pump (11 %), half G (5.5 %) or no injection term (20 %) would pass at G = 0.11.
     - serious
     - The stepped period is left out of both sides, as before, and the figure is the worse of the errors and the natural intervals (injected edge to the next natural edge), which carry the pump, the lag and the ring without the injection term.
     - ``tests/test_model.py``: half G reads over 40 % in both orders at G = 0.11, 0.3 and 0.61, with and without the injection term; no injection term or its sign swapped reads over 20 %; the true model under 2 %.
   * - AA2
     - Lock judged on the last ten periods would take in the 60 ps step and its first correction (63.6 ps at ff with the static error), so a working loop would read unlocked.
     - serious
     - Lock is judged on the ten settled periods ahead of the step, with twelve ring cycles in every period of the run.
     - ``tests/test_loop.py`` (every error of the window under 50 ps, every count 12); rows ``lock_typical`` and ``lock``.
   * - AA3
     - A transistor run started from the behavioural ring's lock point carries tens of ps of offset and settles at G = 0.11 only after 8 to 19 periods; settling it costs about a full run at ss.
     - serious
     - Partly. Six closed-loop periods ahead of the window; the trim of the logic's search in both runs; each run's CPU time printed. Closing the pump on the second pair only was not taken, because it changes the restart of the product and the relock for every wake. The transistor ring's own creep (note "Transistor ring creeps for hundreds of nanoseconds") is what is left at tt and ss.
     - Row ``settled_window``, met at tt, ss and ff (0.01, 2.30 and 0.04 ps, CI). The loop bench prints each run's CPU time, and the loop took 150.1 of the 412.4 CPU-minutes of the CI run (``ci_cpu`` in ``signoff/pending``).
   * - AA4
     - If cmp_en were launched on ref's rising edge, refgate would pass a runt at once, the arm would be set by its end and the first real pair would be armed.
     - serious
     - Not a fault as built: the logic raises cmp_en on the rising edge of ref_in, where ref falls, and cmpsync passes it to both gates only once ref is low, so no runt reaches refg.
     - Rows ``enable_runt`` and ``enable_edges`` at every corner and both crossings; the logic bench's model counts a cmp_en rise while ref is high as an error of the restart order.
   * - AA5
     - A ratio of extracted to bare ring taken in a middle band would size the top band for too little, since the bank's spread makes the ratio 0.45 in the top band and 0.82 in the bottom one.
     - serious
     - The ratio was taken in the top band on the whole extracted ring, mux stage, plain stages and every node's return track included: 0.71 at ss and 0.69 slow and cold for the first drawing.
     - Row ``range_high`` of ``signoff/ring.toml`` at ss and ss_cold on the extracted ring, met (CI).
   * - AA6
     - With steps of only up to 100 ps the fit can't tell where the injection term stops growing.
     - minor
     - The steps now reach 150 ps either way and the slope is fitted within 150 ps. The measured slope is 0.03 to 0.05 ps per ps, so the range at which the model holds the shift (100 ps) moves no figure by more than about 2 ps. Not measured further.
     - ``tests/test_model_fit.py`` (slope and delay of known lines, points outside the span left out, one-sided or non-finite input fails).
   * - AA7
     - If "injected in full" allowed the injected edge less than s times the error off its delay, W would read the tolerance over s.
     - minor
     - Not a fault as built: the capture testbench counts an injection as short only when the injected edge comes more than 10 ps late against its delay in a late period, and an early reference moves it earlier.
     - Row ``capture_early``.

Review after the specification stood
------------------------------------

With every row of the specification met, the loop was read block by block again. The loop bench was run at the two crossings, the ring bench at tt at 1.78 and 1.82 V, and the twelve cycle times of clk600 in every measured period were taken from the transistor runs of a clean-clone CI run. A reviewer with the specification and the plan read the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AB1
     - In the settled window the detector reads +0.5, +1.5 and +1.1 ps at tt, ss and ff, while the injected cycle at clk600 is 10.2, 22.6 and 2.2 ps shorter than the others (25.6 ps slow and cold). The spur had 0.6 dB to spare at ss (-35.64 dBc), and about 16 ps of the loop's offset is in no bench.
     - serious
     - A spur detector at the mux output and a skew trim on the mux's reference input (plan: spur calibration).
     - Not built. ``spur_calibration`` in ``signoff/pending``. Row ``reference_spur`` holds the specification's -35 dBc: -42.53, -35.56 and -47.44 dBc at tt, ss and ff, met (CI).
   * - AB2
     - The extracted ring at tt, band 11 at vctrl 0.85 V, runs 606.5 MHz at 1.78 V and 621.0 MHz at 1.82 V: twelve cycles move 11.6 ps per mV of supply, more than per mV of vctrl, so 10 mV of supply change during standby puts the first wake error 116 ps off.
     - serious
     - A regulated ring supply or a starving bias whose supply terms cancel (plan: ring supply).
     - Not built. ``ring_supply`` in ``signoff/pending``.
   * - AB3
     - pfd_pump at ss, sample 7, ends its trim search at +15 (untrimmed +48.2 ps), which the logic reports as a failed calibration; ff sample 2 ends at -15.
     - serious
     - A wider pump trim, built with the spur calibration.
     - Not built. ``spur_calibration`` in ``signoff/pending``.
   * - AB4
     - The model's wake started from a free ring's start-up drift and the closing step alone (-18.6 ps at tt after 0.5 us of standby), while the transistor wake gave -151.6 ps: a ring released from the wait at the mux runs fast, and the hold switch steps vctrl three times.
     - serious
     - A restart bench (``bench/restart.py``) releases the ring from the wait at the mux with the loop open and steps the hold switch in the product's order. Both models' relock carry its first-period error and the three steps.
     - Rows ``restart_count`` and ``restart_error`` (the loop bench's open-loop restart at tt, ss and ff, the restart bench at the crossings): 217.9, 186.3 and 209.5 ps at tt, ss and ff, 156.8 ps slow and cold and 167.8 ps fast and hot, met (CI). Row ``relock``: 2, 3 and 2 cycles at tt, ss and ff (model, CI). The wake bench ran at tt, ss and ff (``doc/long_runs.rst``). The model first lay 48.3, 13.6 and 63.3 ps from the transistors' first wake error; starting the wake deck's plates at the supply changed nothing, and running the first period half on the held vctrl, as the logic closes the hold switch half a period after the starting edge, brought it to 20.3, 10.0 and 26.0 ps: missed at ff by 1.0 ps after three attempts (``wake_first_error`` in ``signoff/pending``, design failure note "Model's first wake error ahead of the transistors"). The logic's recoveries ran on transistors: a 2 us reference stop at tt (relock in 1 cycle) and the loss of lock at tt, ss and ff (3, 4 and 3 cycles).
   * - AB5
     - An off band capacitor's plate has no DC path. From the operating point, and after a long standby, the stages that start high clamp their off plates below ground and the ring runs 0.26 % slow for microseconds; the benches start the plates at the supply.
     - moderate
     - Plates held near half the supply (plan: band plates).
     - Not built. ``ring_supply`` in ``signoff/pending``.
   * - AB6
     - CI took 117 of its 120 minutes on a shared machine (make check 6870 s, 524.6 CPU-minutes; the landing's own run 5395 s, 412 CPU-minutes). Two faults reran the model bench at every corner, and the loop's transistor run spent eleven of its periods converging.
     - serious
     - The hold fault targets a short hold bench, and the model's restart runs go beside its characterisation. The loop's transistor run starts with refdet's timer empty, which removed the hold switch's closing step at the first reference edge (design failure note "Transistor run started far from its own lock point"), from one open-loop restart, with the detector off for two periods and five lead periods, and it starts once the ring and the pump are measured. The co-simulated settling run moved to ``make long`` (bench ``settle``), the restart bench dropped its hold run (the model bench makes it) and runs only at the crossings, and the capture bench stops its sweep once its figures are decided.
     - Clean-clone runs on this machine: before these changes make check took 4858 s and 565.5 CPU-minutes (shared with a recovery run); with them, less the early start, 4932 s and 505.3 CPU-minutes (shared with a 2 us recovery run and, for about 40 minutes, a loop run); with the early start 4220 s and 456.8 CPU-minutes (shared with the recovery run), the loop 2978 to 3200 s a corner and last to finish, started 9 minutes in. Then the Python benches' decks took ngspice's KLU solver (same figures at tt and ss, within 0.5 % at ff) and the ring's sign-off ran beside the top's: make check 2922 s and 361.7 CPU-minutes, nothing beside it (loop 94.5, model 62.9 CPU-minutes), within the 60 minutes. KLU in the deck benches too moved pfd_pump's ss sample 2 to another pump operating point (``pump_operating_point`` in ``signoff/pending``), so they keep the sparse solver. The 150 CPU-minutes of a 2-core machine are not met (``ci_cpu``). All faults were caught in every run.

The loop bench no longer makes the co-simulated settling run. Rows above whose run is the loop
bench's settling run (R12, T1, U3, X7, X8, Y1 and Y3) are now covered by the ``settle``
bench of ``make long`` at tt, ss and ff and by the wake bench, both recorded in "Long runs",
outside CI.

Review of the changes after the specification stood
---------------------------------------------------

The plan's changes for AB1 to AB6 were given to a fresh reviewer before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AC1
     - Tracking the skew trim on every decision walks it to a rail over about 32 wakes, because the first pairs after each wake lean one way and locked holds through standby.
     - serious
     - Track only in RUN, from 24 cycles after lock, with cmp_en high and no wake in the last 24 cycles, within a few steps of the searched code.
     - Not built. ``spur_calibration`` in ``signoff/pending``.
   * - AC2
     - Aligning the output through the pump trim would break the static-error row and the loop run's trim.
     - serious
     - A separate skew trim on the mux's reference input, driven by the spur detector; the pump trim keeps its search.
     - Not built. ``spur_calibration`` in ``signoff/pending``.
   * - AC3
     - A keeper from the off plate to the supply lifts the plate over the rail every cycle, with up to 2.5 V across the off switch.
     - serious
     - Hold the off plate near half the supply through an impedance far above the capacitor's.
     - Not built. ``ring_supply`` in ``signoff/pending``.
   * - AC4
     - A regulator referenced to the bias drifts by hundreds of mV over temperature and breaks the frozen band and the range.
     - serious
     - Reference drift at most 60 mV over temperature, dropout under 150 mV at 1 mA, or the supply-cancelling starve bias.
     - Not built. ``ring_supply`` in ``signoff/pending``.
   * - AC5
     - The release steps the ring's load from about 0.07 to 0.8 mA; a 20 mV droop makes the first pair about 232 ps late.
     - serious
     - The regulator and its decoupling in the restart bench, from ring_en on, with a row on the supply's excursion.
     - Not built. The restart bench exists (``bench/restart.py``) and will take the regulator. ``ring_supply`` in ``signoff/pending``.

Review after restart and wake
-----------------------------

The restart bench, the model's wake, the wakes at tt, ss and ff, the recoveries and the CI changes were read with the pending list, and ``.ci/run`` was run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AD1
     - With the settling run in ``make long``, CI has no run of the loop from a preset code with a phase error, and ``make loop`` starts from the open-loop lock point.
     - serious
     - The loop bench makes the settling run beside the transistor run at every corner, and ``make loop`` makes both.
     - Not built. ``settling_lock``, ``settling_start`` and ``settling_settled`` in ``signoff/pending``.
   * - AD2
     - The detector has no defined DC state: under KLU pfd_pump's ss sample 2 starts with DN set, and the dump buffer takes over 80 ns to recover from the step.
     - serious
     - Detector latches held in reset while disabled, decks raising the enables in the product's order, and a faster buffer recovery.
     - Not built. ``pump_operating_point`` in ``signoff/pending``.
   * - AD3
     - ``make check`` takes 362 to 390 CPU-minutes, with more still to come, against 150 on a 2-core machine.
     - serious
     - A CPU budget for every bench, printed beside its time.
     - Not built. CI prints each bench's CPU time (``tools/run_times.py``); ``ci_cpu`` in ``signoff/pending``.

Review of the changes planned after restart and wake
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AE1
     - At N = 24 an accepted calibration trips the missed-reference latch on the second pair fast and hot at 1.71 V.
     - serious
     - Bound capacitor doubled with the ratio, a sixth preset bit at N = 24.
     - Not built; the second ratio is later work.
   * - AE2
     - The planned additions put CI over both its CPU budgets.
     - serious
     - Budgets per bench; at N = 24 only what the ratio changes runs in CI.
     - Not built. ``ci_cpu`` in ``signoff/pending``.
   * - AE3
     - KLU stops ``.noise``, and a supply ramp that lands in the second pump state agrees with it.
     - serious
     - KLU for transient and DC, the sparse solver for ``.noise``; uniqueness shown under both solvers and from a nodeset.
     - The model's noise decks take the sparse solver and the Python benches KLU (``model/spice.py``). The uniqueness runs are not built (``pump_operating_point``).
   * - AE4
     - A ratio written in standby wakes with the other ratio's trim, and the spur reaches about -33.7 dBc at ss.
     - serious
     - Writing the ratio clears the calibration.
     - Not built; the second ratio is later work.
   * - AE5
     - The band search's target at N = 24 fails under either reading of the window.
     - serious
     - 256 counts a window, 8 edges a period, windows of half as many periods.
     - Not built; the second ratio is later work.

Faults found in the built design
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AF1
     - ``early`` is high for feedback leading; pump_trim counted it late, so the trim ran to a rail.
     - critical
     - pump_trim votes late on ``early`` low; a sense amplifier reads the arbiter's mutex.
     - Rows ``trim_search_error`` (corners and crossings) and ``cold_start_checks``.
