// Thalm control logic
module thalm_ctrl #(
  parameter int BIAS_CYCLES    = 50,
  parameter int PRESET_CYCLES  = 50,
  parameter int PARK_CYCLES    = 2,
  parameter int SETTLE_CYCLES  = 50,
  parameter int REF_OK_CYCLES  = 4,
  parameter int RESTART_LIMIT  = 2,
  parameter int LOSS_LIMIT     = 2
) (
  input  logic       ref_in,
  input  logic       por_n,

  input  logic       sel,
  input  logic       write,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  input  logic       div3,
  input  logic       early,
  input  logic       in_window,
  input  logic       ref_lost,

  output logic [3:0] band,
  output logic [4:0] code,
  output logic [4:0] trim,
  output logic       bias_en,
  output logic       ring_en,
  output logic       inj_en,
  output logic       rst_n,
  output logic       cmp_en,
  output logic       pump_en,
  output logic       hold_n,
  output logic       preset_en,
  output logic       locked
);

  typedef enum logic [3:0] {
    OFF       = 4'd0,
    BIAS      = 4'd1,
    CALIBRATE = 4'd2,
    PARK      = 4'd3,
    RELEASE   = 4'd4,
    CLOSE     = 4'd5,
    SETTLE    = 4'd6,
    TRIM      = 4'd7,
    RUN       = 4'd8,
    WAKE      = 4'd9,
    OPEN      = 4'd10,
    DISABLE   = 4'd11,
    STANDBY   = 4'd12,
    FAILED    = 4'd13,
    PRESET    = 4'd14
  } state_t;

  typedef enum logic [1:0] {TO_STANDBY, TO_RESTART, TO_CALIBRATE, TO_FAILED} target_t;

  localparam int TIMER_BITS = 8;
  localparam int RESTART_BITS = $clog2(RESTART_LIMIT + 1);
  localparam int LOSS_BITS = $clog2(LOSS_LIMIT + 1);

  state_t state, state_next;
  target_t target, target_next;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [RESTART_BITS-1:0] restarts, restarts_next;
  logic [LOSS_BITS-1:0] losses, losses_next;
  logic calibrated, calibrated_next;
  logic cal_failed, cal_failed_next;

  // Register block
  logic enable, sleep, recalibrate;
  logic band_override, preset_override, trim_override;
  logic [3:0] band_value;
  logic [4:0] code_value, trim_value;
  logic [7:0] count_value;
  logic lost_lock;
  logic lost_flag, lost_meta, lost_sync, lost_clear;

  regs registers (
    .clk(ref_in), .por_n,
    .sel, .write, .addr, .wdata, .rdata,
    .enable, .sleep, .recalibrate,
    .band_override, .preset_override, .trim_override,
    .band_value, .code_value, .trim_value,
    .locked, .lost_lock, .ref_lost(lost_sync), .cal_failed,
    .state(state), .band, .code, .trim, .count(count_value)
  );

  // Reference loss
  // The flag sets without a clock, because ref_in itself is what has gone. It forces the
  // detector, pump and hold off until the sequencer has restarted the loop. Its clear is
  // synchronous, power-on reset included, so the cell needs only the one asynchronous input.
  logic ref_lost_meta, ref_lost_sync;
  logic [2:0] ref_ok;

  always_ff @(posedge ref_in or posedge ref_lost)
    if (ref_lost)
      lost_flag <= 1'b1;
    else if (!por_n || lost_clear)
      lost_flag <= 1'b0;

  always_ff @(posedge ref_in or negedge por_n)
    if (!por_n) begin
      lost_meta <= 1'b0;
      lost_sync <= 1'b0;
      ref_lost_meta <= 1'b0;
      ref_lost_sync <= 1'b0;
      ref_ok <= '0;
    end else begin
      lost_meta <= lost_flag && !lost_clear;
      lost_sync <= lost_meta && !lost_clear;
      ref_lost_meta <= ref_lost;
      ref_lost_sync <= ref_lost_meta;
      if (ref_lost_sync)
        ref_ok <= '0;
      else if (ref_ok != REF_OK_CYCLES[2:0])
        ref_ok <= ref_ok + 1'b1;
    end

  // Searches and lock detector
  logic search_start, search_abort, search_done, search_failed;
  logic trim_start, trim_abort, trim_done, trim_rail;
  logic lock_clear, lock_wake, lock_sample, lock_lost, lock_waking;

  band_search search (
    .clk(ref_in), .por_n, .div3,
    .start(search_start), .abort(search_abort),
    .band_fixed(band_override), .band_value,
    .code_fixed(preset_override), .code_value,
    .band, .code, .done(search_done), .failed(search_failed), .count_value
  );

  pump_trim trimmer (
    .clk(ref_in), .por_n,
    .start(trim_start), .abort(trim_abort),
    .trim_fixed(trim_override), .trim_value,
    .early, .trim, .done(trim_done), .rail(trim_rail)
  );

  lock_detect detector (
    .clk(ref_in), .por_n,
    .clear(lock_clear), .wake(lock_wake), .sample(lock_sample),
    .in_window, .ref_lost(lost_sync),
    .locked, .lost(lock_lost), .waking(lock_waking)
  );

  assign lost_lock = lock_lost;

  // Sequencer
  always_comb begin
    state_next = state;
    target_next = target;
    timer_next = (timer != 0) ? timer - 1'b1 : timer;
    restarts_next = restarts;
    losses_next = losses;
    calibrated_next = calibrated;
    cal_failed_next = cal_failed;
    lost_clear = 1'b0;
    search_start = 1'b0;
    search_abort = 1'b0;
    trim_start = 1'b0;
    trim_abort = 1'b0;
    lock_clear = 1'b0;
    lock_wake = 1'b0;
    lock_sample = 1'b0;

    case (state)
      OFF: begin
        lost_clear = !ref_lost_sync && ref_ok == REF_OK_CYCLES[2:0];
        if (enable) begin
          state_next = BIAS;
          timer_next = BIAS_CYCLES[TIMER_BITS-1:0] - 1'b1;
          calibrated_next = 1'b0;
        end
      end

      BIAS: begin
        lost_clear = !ref_lost_sync && ref_ok == REF_OK_CYCLES[2:0];
        if (timer == 0 && !lost_sync && !lost_flag) begin
          state_next = CALIBRATE;
          search_start = 1'b1;
          cal_failed_next = 1'b0;
          lock_clear = 1'b1;
          losses_next = '0;
        end
      end

      CALIBRATE:
        if (search_done) begin
          cal_failed_next = search_failed;
          if (search_failed)
            state_next = FAILED;
          else
            state_next = PRESET;
          timer_next = PRESET_CYCLES[TIMER_BITS-1:0] - 1'b1;
        end

      // The final code may differ from the last one counted, so let the string settle
      PRESET:
        if (timer == 0) begin
          state_next = PARK;
          timer_next = PARK_CYCLES[TIMER_BITS-1:0] - 1'b1;
        end

      PARK:
        if (timer == 0)
          state_next = RELEASE;

      RELEASE: begin
        state_next = CLOSE;
        lock_wake = calibrated;
      end

      // The first comparison of a wake is sampled here
      CLOSE: begin
        lock_sample = calibrated;
        if (calibrated)
          state_next = WAKE;
        else begin
          state_next = SETTLE;
          timer_next = SETTLE_CYCLES[TIMER_BITS-1:0] - 1'b1;
        end
      end

      SETTLE:
        if (timer == 0) begin
          state_next = TRIM;
          trim_start = 1'b1;
        end

      TRIM:
        if (trim_done) begin
          cal_failed_next = trim_rail;
          calibrated_next = 1'b1;
          restarts_next = '0;
          losses_next = '0;
          state_next = RUN;
        end

      RUN, WAKE: begin
        lock_sample = 1'b1;
        if (recalibrate) begin
          state_next = OPEN;
          target_next = TO_CALIBRATE;
        end else if (sleep) begin
          state_next = OPEN;
          target_next = TO_STANDBY;
          restarts_next = '0;
        end else if (lock_lost && state == WAKE && restarts + 1'b1 >= RESTART_LIMIT) begin
          state_next = OPEN;
          target_next = TO_CALIBRATE;
        end else if (lock_lost) begin
          state_next = OPEN;
          target_next = TO_RESTART;
          if (state == WAKE)
            restarts_next = restarts + 1'b1;
        end else if (state == WAKE && locked && !lock_waking) begin
          state_next = RUN;
          restarts_next = '0;
        end
      end

      // Open the loop: detector and hold first, then the pump
      OPEN:
        state_next = DISABLE;

      DISABLE:
        case (target)
          TO_STANDBY:   state_next = STANDBY;
          TO_RESTART: begin
            state_next = PARK;
            timer_next = PARK_CYCLES[TIMER_BITS-1:0] - 1'b1;
          end
          TO_CALIBRATE: begin
            state_next = CALIBRATE;
            calibrated_next = 1'b0;
            search_start = 1'b1;
            cal_failed_next = 1'b0;
            lock_clear = 1'b1;
            losses_next = '0;
          end
          default:      state_next = FAILED;
        endcase

      // Wake through the restart once the reference is back
      STANDBY:
        if (!sleep && !ref_lost_sync && ref_ok == REF_OK_CYCLES[2:0]) begin
          lost_clear = 1'b1;
          if (calibrated) begin
            state_next = PARK;
            timer_next = PARK_CYCLES[TIMER_BITS-1:0] - 1'b1;
          end else begin
            state_next = CALIBRATE;
            search_start = 1'b1;
            cal_failed_next = 1'b0;
            lock_clear = 1'b1;
          end
        end

      FAILED: begin
        lost_clear = !ref_lost_sync && ref_ok == REF_OK_CYCLES[2:0];
        if (recalibrate) begin
          state_next = CALIBRATE;
          search_start = 1'b1;
          cal_failed_next = 1'b0;
          lock_clear = 1'b1;
          losses_next = '0;
        end
      end

      default:
        state_next = OFF;
    endcase

    // Park in standby on a lost reference
    if (lost_sync && !lost_clear && state != OFF && state != BIAS && state != STANDBY &&
        state != OPEN && state != DISABLE && state != FAILED) begin
      state_next = OPEN;
      target_next = TO_STANDBY;
      search_abort = 1'b1;
      trim_abort = 1'b1;
      search_start = 1'b0;
      trim_start = 1'b0;
      // A reference lost again inside the wake counts as a failed wake
      if ((state == CLOSE && calibrated) || state == WAKE) begin
        restarts_next = restarts + 1'b1;
        if (restarts + 1'b1 >= RESTART_LIMIT)
          calibrated_next = 1'b0;
      end

      // Fail a cold start that loses the reference again while the loop closes
      // Each loss leads through standby to a new band search, so a calibration that leaves
      // the ring fast enough to set the missed-reference latch would repeat it without end.
      if ((state == CLOSE && !calibrated) || state == SETTLE) begin
        losses_next = losses + 1'b1;
        if (losses + 1'b1 >= LOSS_LIMIT) begin
          target_next = TO_FAILED;
          cal_failed_next = 1'b1;
        end
      end
    end
    if (lost_sync && (state == OPEN || state == DISABLE) && target != TO_FAILED)
      target_next = TO_STANDBY;

    // Switch off at once when disabled
    if (!enable) begin
      state_next = OFF;
      search_abort = 1'b1;
      trim_abort = 1'b1;
      search_start = 1'b0;
      trim_start = 1'b0;
      lock_clear = 1'b1;
      calibrated_next = 1'b0;
      losses_next = '0;
    end
  end

  always_ff @(posedge ref_in or negedge por_n)
    if (!por_n) begin
      state <= OFF;
      target <= TO_STANDBY;
      timer <= '0;
      restarts <= '0;
      losses <= '0;
      calibrated <= 1'b0;
      cal_failed <= 1'b0;
    end else begin
      state <= state_next;
      target <= target_next;
      timer <= timer_next;
      restarts <= restarts_next;
      losses <= losses_next;
      calibrated <= calibrated_next;
      cal_failed <= cal_failed_next;
    end

  // Analog controls, registered from the next state
  logic bias_q, ring_q, inj_q, rst_q, cmp_q, pump_q, hold_q, preset_q;
  logic [7:0] controls;

  // Order: bias, ring, injection, divider reset, detector, pump, hold, preset
  always_comb
    case (state_next)
      OFF:       controls = 8'b0000_0000;
      BIAS:      controls = 8'b1000_0000;
      CALIBRATE: controls = 8'b1101_0001;
      PARK:      controls = 8'b1110_0000;
      RELEASE:   controls = 8'b1111_0100;
      CLOSE:     controls = 8'b1111_1110;
      SETTLE:    controls = 8'b1111_1110;
      TRIM:      controls = 8'b1111_1110;
      RUN:       controls = 8'b1111_1110;
      WAKE:      controls = 8'b1111_1110;
      OPEN:      controls = 8'b1111_0100;
      DISABLE:   controls = 8'b1111_0000;
      STANDBY:   controls = 8'b1010_0000;
      FAILED:    controls = 8'b1101_0001;
      PRESET:    controls = 8'b1101_0001;
      default:   controls = 8'b0000_0000;
    endcase

  always_ff @(posedge ref_in or negedge por_n)
    if (!por_n)
      {bias_q, ring_q, inj_q, rst_q, cmp_q, pump_q, hold_q, preset_q} <= '0;
    else
      {bias_q, ring_q, inj_q, rst_q, cmp_q, pump_q, hold_q, preset_q} <= controls;

  // Launch the restart's release from the falling edge of ref_in
  // The divider retimes rst_n on the clk edge that follows the next rising edge of ref_in by
  // about 1 ns, and a release launched from that rising edge would race it. PARK's last
  // cycle always leads to a state with the divider running, so release_q only brings rst_n
  // up half a period early and never makes a pulse.
  logic release_q;

  always_ff @(negedge ref_in or negedge por_n)
    if (!por_n)
      release_q <= 1'b0;
    else
      release_q <= state == PARK && timer == 0;

  // Gate the loop's controls with the lost-reference flag
  // Injection is gated too, because the detector's timer drops ref_lost as soon as the
  // reference is back, and with the divider still running the mux would inject again before
  // the sequencer has parked the loop for its restart.
  assign bias_en = bias_q;
  assign ring_en = ring_q;
  assign inj_en = inj_q && !lost_flag;
  assign rst_n = rst_q || release_q;
  assign preset_en = preset_q;
  assign cmp_en = cmp_q && !lost_flag;
  assign pump_en = pump_q && !lost_flag;
  assign hold_n = hold_q && !lost_flag;

endmodule
