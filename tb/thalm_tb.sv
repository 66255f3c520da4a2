// Thalm logic testbench, closed around the phase-domain model
`timescale 1ns/1ps

module thalm_tb;

  localparam real COLD_LIMIT_US = 20.0;
  localparam real FAIL_LIMIT_US = 40.0;
  localparam real FIRST_ERROR_PS = 300.0;
  localparam real STATIC_ERROR_PS = 2.5;
  localparam real RELOCK_ERROR_PS = 50.0;
  localparam int  RELOCK_CYCLES = 12;
  localparam int  LOSS_CYCLES = 8;
  localparam int  SETTLED_CYCLES = 32;
  localparam real RECOVER_LIMIT_US = 60.0;
  localparam real SIM_LIMIT_US = 2000.0;
  // The logic closes the hold switch on the rising edge of ref_in half a period after the starting edge
  localparam real CLOSE_SHARE = 0.5;

  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, BAND = 4'd2, PRESET = 4'd3, TRIM = 4'd4;
  localparam logic [3:0] COUNT = 4'd5;
  localparam logic [7:0] ENABLE = 8'h01, SLEEP = 8'h02, RECALIBRATE = 8'h04;
  localparam logic [3:0] PARK = 4'd3, CLOSE = 4'd5, SETTLE = 4'd6, STANDBY = 4'd12, FAILED = 4'd13;

  // Reference source
  logic ref_in = 1'b0;
  bit   ref_stopped = 0;
  bit   ref_level = 0;
  logic por_n;
  initial por_n = 1'b0;

  // Register port
  logic       sel = 1'b0, write = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic [7:0] rdata;

  // Loop wiring
  logic [3:0] band;
  logic [4:0] code, trim;
  logic bias_en, ring_en, inj_en, rst_n, cmp_en, pump_en, hold_n, preset_en, locked;
  logic early, in_window, ref_lost, div3;

  thalm_ctrl dut (
    .ref_in, .por_n, .sel, .write, .addr, .wdata, .rdata,
    .div3, .early, .in_window, .ref_lost,
    .band, .code, .trim, .bias_en, .ring_en, .inj_en, .rst_n,
    .cmp_en, .pump_en, .hold_n, .preset_en, .locked
  );

  thalm_model model (
    .ref_in, .band, .code, .trim, .bias_en, .ring_en, .inj_en, .rst_n,
    .cmp_en, .pump_en, .hold_n, .preset_en,
    .early, .in_window, .ref_lost, .div3
  );

  // Drive the reference until it is stopped
  always begin
    wait (model.params_ready);
    if (ref_stopped) begin
      ref_in = ref_level;
      #1;
    end else begin
      #(model.tref_s * 1e9 / 2.0) ref_in = ref_stopped ? ref_level : !ref_in;
    end
  end

  // Watchdog for a bench that hangs
  initial begin
    #(SIM_LIMIT_US * 1000.0);
    $fatal(1, "bench: no verdict after %0.0f us", SIM_LIMIT_US);
  end

  // Checks
  int checks = 0;
  int misses = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      misses++;
      $display("miss: %s", what);
    end else
      $display("pass: %s", what);
  endfunction

  // Lost-lock events
  int lost_events = 0;
  int lost_cycle = 0;
  always @(posedge dut.lost_lock) begin
    lost_events++;
    lost_cycle = model.comparisons;
  end

  // Preset use after calibration
  int preset_rises = 0;
  always @(posedge preset_en)
    preset_rises++;

  // Reference losses seen by the logic
  int ref_lost_rises = 0;
  always @(posedge ref_lost)
    if (por_n)
      ref_lost_rises++;

  // Register access on the reference clock
  task automatic write_reg(input logic [3:0] where, input logic [7:0] value);
    @(negedge ref_in);
    sel = 1'b1;
    write = 1'b1;
    addr = where;
    wdata = value;
    @(negedge ref_in);
    sel = 1'b0;
    write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] where, output logic [7:0] value);
    @(negedge ref_in);
    sel = 1'b1;
    write = 1'b0;
    addr = where;
    @(negedge ref_in);
    sel = 1'b0;
    value = rdata;
  endtask

  // Wait for a condition with a time limit in microseconds
  task automatic wait_locked(input real limit_us, output bit seen);
    real start = $realtime;
    seen = 0;
    while (($realtime - start) < limit_us * 1000.0 && !seen) begin
      @(posedge ref_in or posedge ref_lost);
      if (locked)
        seen = 1;
      if (ref_stopped)
        #10;
    end
  endtask

  // Wait for the model to see the next restart
  task automatic wait_restart(input int earlier, input real limit_us, output bit seen);
    real start = $realtime;
    while (($realtime - start) < limit_us * 1000.0 && model.restarts == earlier)
      #1;
    seen = model.restarts > earlier;
  endtask

  // Detector or hold closed while the loop should be open
  bit watch_open = 0;
  bit closed_early = 0;
  always @(hold_n or cmp_en)
    if (watch_open && (hold_n || cmp_en))
      closed_early = 1;

  // Errors after the latest restart
  function automatic int relock_cycles();
    int last = 0;
    int count = model.comparisons < model.HISTORY ? model.comparisons : model.HISTORY;
    for (int k = 0; k < count; k++)
      if (model.history[k] >= RELOCK_ERROR_PS * 1e-12 || model.history[k] <= -RELOCK_ERROR_PS * 1e-12)
        last = k + 1;
    relock_cycles = (count == 0 || last >= count) ? count + 1 : last + 1;
  endfunction

  // Wait for the sequencer to enter a state, with a time limit in microseconds
  task automatic wait_state(input logic [3:0] wanted, input real limit_us, output bit seen);
    real start = $realtime;
    seen = 0;
    while (!seen && ($realtime - start) < limit_us * 1000.0) begin
      @(posedge ref_in or posedge ref_lost);
      if (ref_stopped)
        #10;
      #1;
      seen = dut.state == wanted;
    end
  endtask

  task automatic wait_comparisons(input int count);
    int guard = 0;
    while (model.comparisons < count && guard < 100 * count) begin
      @(posedge ref_in);
      guard++;
    end
  endtask

  function automatic real abs_ps(input real seconds);
    abs_ps = (seconds < 0 ? -seconds : seconds) * 1e12;
  endfunction

  function automatic int signed_trim();
    signed_trim = trim[4] ? int'(trim) - 32 : int'(trim);
  endfunction

  // Registers against the codes the logic drives
  task automatic check_registers(input string label);
    logic [7:0] status, band_reg, code_reg, trim_reg, count_reg;
    read_reg(STATUS, status);
    read_reg(BAND, band_reg);
    read_reg(PRESET, code_reg);
    read_reg(TRIM, trim_reg);
    read_reg(COUNT, count_reg);
    check(status[0] && status[7:4] == 4'd8,
          $sformatf("%s: STATUS reads locked in the run state (%02h)", label, status));
    check(band_reg == {4'd0, band} && code_reg == {3'd0, code} && trim_reg == {3'd0, trim},
          $sformatf("%s: BAND, PRESET and TRIM read back the codes", label));
    check(count_reg > 8'd118 && count_reg < 8'd138,
          $sformatf("%s: COUNT reads the last window near 128 (%0d)", label, count_reg));
  endtask

  // Cold start from enable to lock, with the checks every calibration must meet
  real cold_lock_us = -1.0;
  bit cold_locked = 0;
  bit first_error_forced = 0;

  task automatic cold_start(input string label);
    real start;
    bit seen;
    write_reg(CTRL, ENABLE);
    start = $realtime;
    wait_locked(FAIL_LIMIT_US, seen);
    cold_locked = seen;
    if (seen)
      cold_lock_us = ($realtime - start) / 1000.0;
    check(seen && cold_lock_us < COLD_LIMIT_US,
          $sformatf("%s: locked within %0.0f us (%0.2f us)", label, COLD_LIMIT_US, cold_lock_us));
    check(!dut.cal_failed, $sformatf("%s: no calibration failure", label));
    // Judge the calibration's own residue: the restart's first-period error is the ring's, gone
    // by the second pair, and the first pair is never armed for the missed-reference latch
    if (!first_error_forced)
      check(model.comparisons > 0 && abs_ps(model.history[0] - model.restart_error_s) < FIRST_ERROR_PS,
            $sformatf("%s: first error less the restart's under %0.0f ps (%0.1f ps)", label, FIRST_ERROR_PS,
                      abs_ps(model.history[0] - model.restart_error_s)));
    repeat (SETTLED_CYCLES) @(posedge ref_in);
    check(abs_ps(model.e_last - model.arbiter_flip_s) < STATIC_ERROR_PS,
          $sformatf("%s: static error within %0.1f ps of the arbiter's flip (%0.2f ps)", label, STATIC_ERROR_PS,
                    model.e_last * 1e12));
    check(signed_trim() != -16 && signed_trim() != 15,
          $sformatf("%s: trim off the rails (%0d)", label, signed_trim()));
    check_registers(label);
    $display("band = %0d", band);
    $display("code = %0d", code);
    $display("trim = %0d", signed_trim());
    $display("first_error_ps = %0.2f", model.history[0] * 1e12);
    $display("static_error_ps = %0.3f", model.e_last * 1e12);
  endtask

  // Clear sleep, then follow the restart through the wake's first twelve comparisons
  task automatic wake_through_restart(output real wake_error);
    int restarts_before;
    bit woke;
    restarts_before = model.restarts;
    write_reg(CTRL, ENABLE);
    wait_restart(restarts_before, RECOVER_LIMIT_US, woke);
    check(woke, "restart after the sleep");
    wait_comparisons(1);
    wake_error = model.history[0];
    wait_comparisons(RELOCK_CYCLES);
    @(posedge ref_in);
    @(posedge ref_in);
  endtask

  // Sleep and wake through the restart
  task automatic sleep_case();
    int lost_before;
    real wake_error;
    bit held, lost_seen;
    cold_start("cold start");
    lost_before = lost_events;
    write_reg(CTRL, ENABLE | SLEEP);
    held = 1;
    repeat (int'(model.bench_sleep_s / model.tref_s)) begin
      @(posedge ref_in);
      held &= locked;
    end
    check(held, "locked held through standby");
    wake_through_restart(wake_error);
    lost_seen = lost_events > lost_before;
    if (model.bench_expect_lost != 0.0) begin
      check(lost_seen && lost_cycle <= RELOCK_CYCLES,
            $sformatf("lost lock by cycle 12 after a wake far from lock (cycle %0d)", lost_cycle));
      wait_locked(RECOVER_LIMIT_US, held);
      check(held, "locked again after the lost wake");
    end else begin
      check(!lost_seen, "no lost lock over the sleep and wake");
      check(locked, "locked by cycle 12 after the wake");
      wait_comparisons(model.HISTORY);
      check(relock_cycles() <= RELOCK_CYCLES,
            $sformatf("error under %0.0f ps within %0d cycles (%0d)", RELOCK_ERROR_PS,
                      RELOCK_CYCLES, relock_cycles()));
      $display("relock_cycles = %0d", relock_cycles());
      $display("wake_hold_open_us = %0.6f", (model.hold_closed_at - model.hold_opened_at) / 1000.0);
    end
    $display("wake_first_error_ps = %0.2f", wake_error * 1e12);
    $display("wake_second_error_ps = %0.2f", model.history[1] * 1e12);
  endtask

  // Stop the reference just after an edge to the stuck level, so no edge is cut short
  task automatic stop_reference();
    ref_level = model.bench_ref_level != 0.0;
    if (ref_level)
      @(posedge ref_in);
    else
      @(negedge ref_in);
    #2;
    ref_stopped = 1;
  endtask

  // Reference stuck, then back
  task automatic ref_stuck_case();
    logic [3:0] band_before;
    logic [4:0] code_before, trim_before;
    logic [7:0] status;
    int presets, restarts_before;
    real stop_time;
    bit woke;
    cold_start("cold start");
    band_before = band;
    code_before = code;
    trim_before = trim;
    presets = preset_rises;
    restarts_before = model.restarts;
    stop_reference();
    stop_time = $realtime;
    while (!ref_lost && ($realtime - stop_time) < 3.0 * model.tref_s * 1e9)
      #0.1;
    check(ref_lost, "reference loss detected within 3 periods");
    #1;
    closed_early = hold_n || cmp_en;
    watch_open = 1;
    #(model.bench_stuck_s * 1e9 - ($realtime - stop_time));
    ref_stopped = 0;
    wait_restart(restarts_before, RECOVER_LIMIT_US, woke);
    watch_open = 0;
    check(woke, "restart after the reference returns");
    check(!closed_early, "detector and hold stay open until the restart");
    wait_comparisons(RELOCK_CYCLES);
    @(posedge ref_in);
    check(locked, "locked by cycle 12 after the reference returns");
    wait_comparisons(model.HISTORY);
    check(relock_cycles() <= RELOCK_CYCLES,
          $sformatf("error under %0.0f ps within %0d cycles (%0d)", RELOCK_ERROR_PS,
                    RELOCK_CYCLES, relock_cycles()));
    check(model.restarts == restarts_before + 1, "one restart after the reference returns");
    check(preset_rises == presets, "preset not applied again");
    check(band == band_before && code == code_before && trim == trim_before, "codes kept");
    read_reg(STATUS, status);
    check(status[2], "reference loss reported in STATUS");
    $display("relock_cycles = %0d", relock_cycles());
    $display("wake_first_error_ps = %0.2f", model.history[0] * 1e12);
  endtask

  // Recalibrate over a sweep of untrimmed errors
  task automatic trim_sweep_case();
    bit seen;
    real untrimmed;
    cold_start($sformatf("untrimmed %0.1f ps", -model.reset_s * model.pump_mismatch * 1e12));
    for (int point = 1; point < int'(model.bench_sweep_points); point++) begin
      model.pump_mismatch = model.pump_mismatch + model.bench_sweep_step;
      untrimmed = -model.reset_s * model.pump_mismatch * 1e12;
      write_reg(CTRL, ENABLE | RECALIBRATE);
      repeat (LOSS_CYCLES) @(posedge ref_in);
      check(!locked, $sformatf("untrimmed %0.1f ps: lock cleared by the recalibration", untrimmed));
      wait_locked(FAIL_LIMIT_US, seen);
      check(seen && !dut.cal_failed, $sformatf("untrimmed %0.1f ps: locked after recalibration",
                                               untrimmed));
      repeat (SETTLED_CYCLES) @(posedge ref_in);
      check(abs_ps(model.e_last - model.arbiter_flip_s) < STATIC_ERROR_PS,
            $sformatf("untrimmed %0.1f ps: static error within %0.1f ps of the arbiter's flip (%0.2f ps)", untrimmed,
                      STATIC_ERROR_PS, model.e_last * 1e12));
      check(signed_trim() != -16 && signed_trim() != 15,
            $sformatf("untrimmed %0.1f ps: trim off the rails (%0d)", untrimmed, signed_trim()));
    end
  endtask

  // Codes written by the host skip the searches
  task automatic override_case();
    real start;
    bit seen;
    write_reg(BAND, 8'd5);
    write_reg(PRESET, 8'd18);
    write_reg(TRIM, 8'd0);
    write_reg(CTRL, ENABLE | 8'h38);
    start = $realtime;
    wait_locked(FAIL_LIMIT_US, seen);
    check(seen, "locked with the written codes");
    check(band == 4'd5 && code == 5'd18 && trim == 5'd0, "written codes driven");
    repeat (SETTLED_CYCLES) @(posedge ref_in);
    check(abs_ps(model.e_last) < STATIC_ERROR_PS,
          $sformatf("static error under %0.1f ps (%0.2f ps)", STATIC_ERROR_PS,
                    model.e_last * 1e12));
    if (seen)
      $display("override_lock_us = %0.3f", ($realtime - start) / 1000.0);
  endtask

  // The loop closes far from lock, then trims
  task automatic trim_start_case();
    real start, first_v;
    bit seen;
    write_reg(CTRL, ENABLE);
    start = $realtime;

    // Set vctrl at the closing restart so the first error is the one asked for
    // The starting edge has passed, so its restart step is already in vctrl.
    wait_restart(0, FAIL_LIMIT_US, seen);
    check(seen, "closing restart reached");
    model.v = start_for_error(band, model.bench_start_error_s) + model.restart_v;
    first_v = model.v + model.reconnect_v * model.reconnect_passed(CLOSE_SHARE);
    $display("start_error_ps = %0.2f", (model.ratio / model.ring_hz(band, first_v) - model.tref_s +
                                        model.restart_error_s) * 1e12);
    wait_locked(RECOVER_LIMIT_US, seen);
    check(seen, "locked after a start far from lock");
    repeat (SETTLED_CYCLES) @(posedge ref_in);
    check(!dut.cal_failed, "no calibration failure");
    check(abs_ps(model.e_last - model.arbiter_flip_s) < STATIC_ERROR_PS,
          $sformatf("static error within %0.1f ps of the arbiter's flip (%0.2f ps)", STATIC_ERROR_PS,
                    model.e_last * 1e12));
    check(signed_trim() != -16 && signed_trim() != 15,
          $sformatf("trim off the rails (%0d)", signed_trim()));
    $display("restarts = %0d", model.restarts);
    if (seen)
      $display("start_lock_us = %0.3f", ($realtime - start) / 1000.0);
  endtask

  // A calibration that cannot succeed
  task automatic cal_fail_case();
    real start;
    bit ever_locked = 0;
    logic [7:0] status;
    write_reg(CTRL, ENABLE);
    start = $realtime;
    while (($realtime - start) < FAIL_LIMIT_US * 1000.0 && !dut.cal_failed) begin
      @(posedge ref_in);
      ever_locked |= locked;
    end
    check(dut.cal_failed, "calibration failure flagged");
    repeat (100) begin
      @(posedge ref_in);
      ever_locked |= locked;
    end
    check(!ever_locked, "lock never reported");
    read_reg(STATUS, status);
    check(status[3], "failure reported in STATUS");
    $display("band = %0d", band);
    $display("code = %0d", code);
  endtask

  // The ring moves fast with vctrl at the end of its window
  task automatic speed_step_case();
    int lost_before, compare_before;
    real start;
    cold_start("cold start");
    lost_before = lost_events;
    compare_before = model.comparisons;
    model.speed = model.speed * model.bench_speed_step;
    while (model.comparisons < compare_before + LOSS_CYCLES && lost_events == lost_before &&
           !ref_lost)
      @(posedge ref_in);
    repeat (4) @(posedge ref_in);
    check(lost_events > lost_before, "lost lock within two windows");
    if (lost_events > lost_before)
      $display("loss_cycles = %0d", lost_cycle - compare_before);

    // Band 0 leaves no slower band, so the recalibration must flag its failure
    start = $realtime;
    while (($realtime - start) < RECOVER_LIMIT_US * 1000.0 && !dut.cal_failed && !locked)
      @(posedge ref_in or posedge ref_lost) if (ref_stopped) #10;
    if (locked) begin
      repeat (SETTLED_CYCLES) @(posedge ref_in);
      check(abs_ps(model.e_last - model.arbiter_flip_s) < STATIC_ERROR_PS,
            $sformatf("relocked in band %0d, static error within %0.1f ps of the arbiter's flip (%0.2f ps)", band,
                      STATIC_ERROR_PS, model.e_last * 1e12));
    end else
      check(dut.cal_failed && band == 0, "recalibration from band 0 flagged as failed");
    $display("recovery_band = %0d", band);
  endtask

  // Ring arithmetic of the model, for setting the error of a restart's first pair
  function automatic real band_middle_hz(input int b);
    band_middle_hz = model.speed * model.fmid_band0_hz * (model.band_step ** b);
  endfunction

  function automatic real control_for(input int b, input real hz);
    control_for = model.vmid_v + (hz / band_middle_hz(b) - 1.0) * 600e6 / model.kvco_hz_per_v;
  endfunction

  // Worst residue that the calibration accepts, on the fast side
  // The preset search keeps a code up to half a tap plus one count of the fine window away from
  // the target.
  function automatic real residue_v(input int b);
    real tap, count_v;
    tap = (model.preset_high_v - model.preset_low_v) / (model.preset_taps - 1.0);
    count_v = 3.0 / (dut.search.FINE_WINDOW * model.tref_s) / band_middle_hz(b) * 600e6 /
              model.kvco_hz_per_v;
    residue_v = tap / 2.0 + count_v;
  endfunction

  // vctrl ahead of a restart whose first pair has the given error
  // The starting edge adds the restart step and the restart's own error. The hold switch adds
  // the reconnection step half a period later, and the ring's bias passes the share of it that
  // the second half of the period and the lag leave to the first pair.
  function automatic real start_for_error(input int b, input real error);
    start_for_error = control_for(b, model.ratio / (model.tref_s + error - model.restart_error_s)) -
                      model.restart_v - model.reconnect_v * model.reconnect_passed(CLOSE_SHARE);
  endfunction

  // Set vctrl while the loop is open, so the next restart starts from it
  task automatic set_vctrl(input real volts);
    model.advance();
    model.v = volts;
    check(volts > model.vctrl_low_v && volts < model.vctrl_high_v,
          $sformatf("vctrl set inside its window (%0.4f V)", volts));
  endtask

  // Set vctrl in PARK, after the preset has let go, before the next closing restart
  task automatic set_at_park(input real error, input bit residue);
    bit seen;
    wait_state(PARK, FAIL_LIMIT_US, seen);
    check(seen && !preset_en, "closing restart parked after the preset");
    if (residue)
      set_vctrl(control_for(band, model.ratio / model.tref_s) + residue_v(band));
    else
      set_vctrl(start_for_error(band, error));
  endtask

  function automatic bit no_reference_loss();
    no_reference_loss = ref_lost_rises == 0 && model.latches == 0;
  endfunction

  // Restart fast by the calibration's worst residue and the reconnection step, cold and at a wake
  task automatic restart_residue_case();
    real residue_ps, wake_error;
    int lost_before;
    first_error_forced = 1;
    fork
      cold_start("cold start");
      set_at_park(0.0, 1);
    join
    residue_ps = (model.ratio / model.ring_hz(band, control_for(band, model.ratio / model.tref_s) +
                  residue_v(band)) - model.tref_s) * 1e12;
    check(no_reference_loss(), $sformatf("cold start: no reference loss (%0d)", ref_lost_rises));

    // Sleep, then wake from the same start
    lost_before = lost_events;
    write_reg(CTRL, ENABLE | SLEEP);
    repeat (int'(model.bench_sleep_s / model.tref_s)) @(posedge ref_in);
    set_vctrl(control_for(band, model.ratio / model.tref_s) + residue_v(band));
    wake_through_restart(wake_error);
    check(lost_events == lost_before, "wake: no lost lock");
    check(locked, "wake: locked by cycle 12");
    check(no_reference_loss(), $sformatf("wake: no reference loss (%0d)", ref_lost_rises));
    wait_comparisons(model.HISTORY);
    check(relock_cycles() <= RELOCK_CYCLES,
          $sformatf("wake: error under %0.0f ps within %0d cycles (%0d)", RELOCK_ERROR_PS,
                    RELOCK_CYCLES, relock_cycles()));
    $display("residue_ps = %0.2f", residue_ps);
    $display("bound_ps = %0.2f", model.bound_s * 1e12);
    $display("wake_first_error_ps = %0.2f", wake_error * 1e12);
    $display("wake_relock_cycles = %0d", relock_cycles());
  endtask

  // First pair fast beyond the bound's window, second pair inside it
  task automatic beyond_bound_case();
    real first, second;
    first_error_forced = 1;
    fork
      cold_start("cold start");
      set_at_park(-(model.bound_window_s + model.bench_beyond_s), 0);
    join
    first = model.history[0];
    second = model.history[1];
    check(first < -model.bound_window_s && model.bounded_first == 1,
          $sformatf("first pair %0.1f ps, beyond the bound's window of %0.1f ps", first * 1e12,
                    model.bound_window_s * 1e12));
    check(second > -model.bound_window_s,
          $sformatf("second pair %0.1f ps, inside the bound's window", second * 1e12));
    check(no_reference_loss(), $sformatf("no reference loss (%0d)", ref_lost_rises));
    $display("bound_ps = %0.2f", model.bound_s * 1e12);
    $display("bound_window_ps = %0.2f", model.bound_window_s * 1e12);
    $display("second_error_ps = %0.2f", second * 1e12);
  endtask

  // A cold start that loses the reference twice while the loop closes
  task automatic lost_twice_case();
    int restarts_before;
    bit seen, ever_locked, stayed;
    logic [7:0] status;
    write_reg(CTRL, ENABLE);
    for (int loss = 1; loss <= 2; loss++) begin
      if (model.bench_start_error_s != 0.0) begin
        // Start each closing restart so fast that the second pair is beyond the bound's window too
        set_at_park(model.bench_start_error_s, 0);
        while (ref_lost_rises < loss && dut.state != FAILED && !locked)
          @(posedge ref_in);
      end else begin
        wait_state(SETTLE, FAIL_LIMIT_US, seen);
        check(seen, $sformatf("loss %0d: loop closing", loss));
        repeat (4) @(posedge ref_in);
        stop_reference();
        #(model.bench_stuck_s * 1e9);
        ref_stopped = 0;
        if (loss == 1) begin
          wait_state(STANDBY, RECOVER_LIMIT_US, seen);
          check(seen, "loss 1: parked in standby");
        end
      end
    end
    wait_state(FAILED, FAIL_LIMIT_US, seen);
    check(seen && dut.cal_failed, "calibration failure flagged after the second loss");
    restarts_before = model.restarts;
    ever_locked = 0;
    stayed = 1;
    repeat (1000) begin
      @(posedge ref_in);
      ever_locked |= locked;
      stayed &= dut.state == FAILED;
    end
    check(stayed && model.restarts == restarts_before, "state stays FAILED with no new restart");
    check(!ever_locked, "lock never reported");
    read_reg(STATUS, status);
    check(status[3] && status[7:4] == FAILED,
          $sformatf("STATUS reads calibration failed in state FAILED (%02h)", status));
    check(ref_lost_rises == 2, $sformatf("two reference losses (%0d)", ref_lost_rises));
    $display("reference_losses = %0d", ref_lost_rises);
    $display("latches = %0d", model.latches);
    $display("restarts = %0d", model.restarts);
  endtask

  // The reference stops just after the release, before the first compared pair
  task automatic first_pair_loss_case();
    real stop_time;
    bit seen;
    logic [7:0] status;
    write_reg(CTRL, ENABLE);
    wait_state(CLOSE, FAIL_LIMIT_US, seen);
    check(seen, "closing restart reached");

    // Hold ref_in high from the rising edge that enabled the detector
    stop_time = model.last_ref_fall;
    ref_level = 1;
    ref_stopped = 1;
    while (!ref_lost && ($realtime - stop_time) < 3.0 * model.tref_s * 1e9)
      #0.1;
    check(ref_lost, $sformatf("reference loss detected within 3 periods (%0.1f ns)",
                              $realtime - stop_time));
    check(model.latches == 0 && model.bounded_first == 1,
          "first pair ended by the bound, loss caught by the timer, not the latch");
    #(model.bench_stuck_s * 1e9 - ($realtime - stop_time));
    ref_stopped = 0;
    wait_locked(RECOVER_LIMIT_US, seen);
    check(seen, "locked after the reference returns");
    check(!dut.cal_failed, "no calibration failure");
    check(model.restarts == 2, $sformatf("closed again after a new calibration (%0d restarts)",
                                         model.restarts));
    read_reg(STATUS, status);
    check(status[2], "reference loss reported in STATUS");
    $display("restarts = %0d", model.restarts);
  endtask

  // Run the case named in the parameter file
  initial begin
    wait (model.params_ready);
    repeat (4) @(posedge ref_in);
    por_n = 1'b1;
    repeat (4) @(posedge ref_in);
    case (model.bench_case)
      "cold_start":  cold_start("cold start");
      "sleep":       sleep_case();
      "ref_stuck":   ref_stuck_case();
      "trim_sweep":  trim_sweep_case();
      "cal_fail":    cal_fail_case();
      "speed_step":  speed_step_case();
      "override":    override_case();
      "trim_start":  trim_start_case();
      "restart_residue": restart_residue_case();
      "beyond_bound": beyond_bound_case();
      "lost_twice":  lost_twice_case();
      "first_pair_loss": first_pair_loss_case();
      default:       $fatal(1, "bench: unknown case %0s", model.bench_case);
    endcase
    if (model.bench_case != "speed_step")
      check(model.escapes == 0, $sformatf("no escape from the capture (%0d)", model.escapes));
    check(model.protocol_errors == 0,
          $sformatf("restart order kept (%0d errors)", model.protocol_errors));
    if (cold_locked) begin
      $display("cold_lock_us = %0.3f", cold_lock_us);
      if (model.bench_case == "cold_start")
        $display("relock_cycles = %0d", relock_cycles());
    end
    $display("escapes = %0d", model.escapes);
    $display("checks = %0d", checks);
    $display("misses = %0d", misses);
    $finish;
  end

endmodule
