// Phase-domain model of the Thalm analog
`timescale 1ns/1ps

module thalm_model (
  input  logic       ref_in,
  input  logic [3:0] band,
  input  logic [4:0] code,
  input  logic [4:0] trim,
  input  logic       bias_en,
  input  logic       ring_en,
  input  logic       inj_en,
  input  logic       rst_n,
  input  logic       cmp_en,
  input  logic       pump_en,
  input  logic       hold_n,
  input  logic       preset_en,
  output logic       early,
  output logic       in_window,
  output logic       ref_lost,
  output logic       div3
);

  localparam int HISTORY = 48;
  localparam real POLL_NS = 0.1;
  localparam real TIMER_PERIODS = 2.5;
  localparam real REF_DET_CLEAR_NS = 0.1;
  localparam real DECISION_NS = 0.5;

  // Model parameters, named as in the shared model table
  real ratio, tref_s, fmid_band0_hz, band_step, vmid_v, kvco_hz_per_v, speed;
  real icp_a, cloop_f, capture_early_s, capture_late_s, bound_s, reset_s;
  real pump_mismatch, trim_step, arbiter_flip_s, arbiter_sense, window_s, leak_a, reconnect_v;
  real preset_low_v, preset_high_v, preset_taps, vctrl_low_v, vctrl_high_v, ring_lag_s;
  real injection_slope, injection_range_s, bound_window_s;
  real restart_error_s, hold_open_v, restart_v;

  // Scenario settings for the testbench
  reg [8*24-1:0] bench_case;
  real bench_sleep_s, bench_stuck_s, bench_ref_level, bench_expect_lost;
  real bench_sweep_step, bench_sweep_points, bench_speed_step, bench_start_error_s;
  real bench_beyond_s;

  bit params_ready = 0;

  // Read the parameter file
  // Names below MODEL_NAMES are required, and bench_case is the only one that is not a number.
  localparam int NAMES = 42;
  localparam int MODEL_NAMES = 32;
  localparam int CASE_NAME = 32;
  reg [8*24-1:0] names [NAMES];
  bit seen [NAMES];
  bit numeric [NAMES];

  function automatic void set_value(input int index, input real value, input reg [8*24-1:0] text);
    case (index)
      0: ratio = value;              1: tref_s = value;
      2: fmid_band0_hz = value;      3: band_step = value;
      4: vmid_v = value;             5: kvco_hz_per_v = value;
      6: speed = value;              7: icp_a = value;
      8: cloop_f = value;            9: capture_early_s = value;
      10: capture_late_s = value;    11: bound_s = value;
      12: reset_s = value;           13: pump_mismatch = value;
      14: trim_step = value;         15: arbiter_flip_s = value;
      16: arbiter_sense = value;     17: window_s = value;
      18: leak_a = value;            19: reconnect_v = value;
      20: preset_low_v = value;      21: preset_high_v = value;
      22: preset_taps = value;       23: vctrl_low_v = value;
      24: vctrl_high_v = value;      25: ring_lag_s = value;
      26: injection_slope = value;   27: injection_range_s = value;
      28: bound_window_s = value;    29: restart_error_s = value;
      30: hold_open_v = value;       31: restart_v = value;
      32: bench_case = text;
      33: bench_sleep_s = value;     34: bench_stuck_s = value;
      35: bench_ref_level = value;   36: bench_expect_lost = value;
      37: bench_sweep_step = value;  38: bench_sweep_points = value;
      39: bench_speed_step = value;  40: bench_start_error_s = value;
      41: bench_beyond_s = value;
    endcase
  endfunction

  initial begin
    reg [8*1024-1:0] path;
    reg [8*256-1:0] line;
    reg [8*24-1:0] name, text, extra;
    integer file, fields, index, line_number;
    real value;

    names[0] = "ratio";            names[1] = "tref_s";
    names[2] = "fmid_band0_hz";    names[3] = "band_step";
    names[4] = "vmid_v";           names[5] = "kvco_hz_per_v";
    names[6] = "speed";            names[7] = "icp_a";
    names[8] = "cloop_f";          names[9] = "capture_early_s";
    names[10] = "capture_late_s";  names[11] = "bound_s";
    names[12] = "reset_s";         names[13] = "pump_mismatch";
    names[14] = "trim_step";       names[15] = "arbiter_flip_s";
    names[16] = "arbiter_sense";   names[17] = "window_s";
    names[18] = "leak_a";          names[19] = "reconnect_v";
    names[20] = "preset_low_v";    names[21] = "preset_high_v";
    names[22] = "preset_taps";     names[23] = "vctrl_low_v";
    names[24] = "vctrl_high_v";    names[25] = "ring_lag_s";
    names[26] = "injection_slope"; names[27] = "injection_range_s";
    names[28] = "bound_window_s";  names[29] = "restart_error_s";
    names[30] = "hold_open_v";     names[31] = "restart_v";
    names[32] = "bench_case";
    names[33] = "bench_sleep_s";   names[34] = "bench_stuck_s";
    names[35] = "bench_ref_level"; names[36] = "bench_expect_lost";
    names[37] = "bench_sweep_step"; names[38] = "bench_sweep_points";
    names[39] = "bench_speed_step"; names[40] = "bench_start_error_s";
    names[41] = "bench_beyond_s";
    for (int i = 0; i < NAMES; i++) begin
      seen[i] = 0;
      numeric[i] = (i != CASE_NAME);
    end

    // Scenario defaults: a plain cold start
    bench_case = "cold_start";
    bench_sleep_s = 0.0;
    bench_stuck_s = 0.0;
    bench_ref_level = 0.0;
    bench_expect_lost = 0.0;
    bench_sweep_step = 0.0;
    bench_sweep_points = 1.0;
    bench_speed_step = 1.0;
    bench_start_error_s = 0.0;
    bench_beyond_s = 0.0;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %0s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = 0;
      if ($fgets(line, file) == 0)
        break;
      line_number++;

      // Drop the comment, then split the line
      // The text is right-aligned in the vector, so the first character is the highest byte.
      for (int i = 255; i >= 0; i--)
        if (line[8*i +: 8] == "#") begin
          for (int j = i; j >= 0; j--)
            line[8*j +: 8] = 0;
          break;
        end
      name = 0;
      text = 0;
      extra = 0;
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "model: %0s line %0d: expected a name and a value", path, line_number);
      index = -1;
      for (int i = 0; i < NAMES; i++)
        if (names[i] == name)
          index = i;
      if (index < 0)
        $fatal(1, "model: %0s line %0d: unknown parameter %0s", path, line_number, name);
      if (seen[index])
        $fatal(1, "model: %0s line %0d: %0s given twice", path, line_number, name);
      seen[index] = 1;
      value = 0.0;
      if (numeric[index] && ($sscanf(text, "%f%s", value, extra) != 1))
        $fatal(1, "model: %0s line %0d: %0s is not a number", path, line_number, text);
      set_value(index, value, text);
    end
    $fclose(file);

    // A case named on the command line must agree with the file
    if ($value$plusargs("case=%s", text)) begin
      if (seen[CASE_NAME] && text != bench_case)
        $fatal(1, "model: +case=%0s but %0s names %0s", text, path, bench_case);
      bench_case = text;
    end

    for (int i = 0; i < MODEL_NAMES; i++)
      if (!seen[i])
        $fatal(1, "model: %0s gives no %0s", path, names[i]);
    if (ratio <= 0 || tref_s <= 0 || fmid_band0_hz <= 0 || band_step <= 0 || speed <= 0 ||
        cloop_f <= 0 || preset_taps < 2 || vctrl_high_v <= vctrl_low_v || ring_lag_s < 0 ||
        injection_range_s < 0 || bound_window_s <= 0 || bound_window_s > bound_s ||
        (arbiter_sense != 1.0 && arbiter_sense != -1.0))
      $fatal(1, "model: %0s holds a parameter out of its range", path);
    params_ready = 1;
  end

  // Ring and preset
  function automatic real clamp(input real value, input real low, input real high);
    clamp = (value < low) ? low : (value > high) ? high : value;
  endfunction

  function automatic real ring_hz(input int b, input real v);
    ring_hz = speed * fmid_band0_hz * (band_step ** b) *
              (1.0 + (clamp(v, vctrl_low_v, vctrl_high_v) - vmid_v) * kvco_hz_per_v / 600e6);
  endfunction

  function automatic real tap_v(input int c);
    tap_v = preset_low_v + c * (preset_high_v - preset_low_v) / (preset_taps - 1.0);
  endfunction

  function automatic int trim_code(input logic [4:0] t);
    trim_code = t[4] ? int'(t) - 32 : int'(t);
  endfunction

  // Share of a vctrl step that the ring's mean frequency misses over a span, and the share still
  // missing at its end
  function automatic real lag_missed(input real span);
    if (ring_lag_s > 0.0)
      lag_missed = ring_lag_s / span * (1.0 - $exp(-span / ring_lag_s));
    else
      lag_missed = 0.0;
  endfunction

  function automatic real lag_left(input real span);
    lag_left = (ring_lag_s > 0.0) ? $exp(-span / ring_lag_s) : 0.0;
  endfunction

  // Share of the reconnection step that reaches the first pair's mean vctrl, for a close that
  // comes share of the way into the first period
  function automatic real reconnect_passed(input real share);
    reconnect_passed = (1.0 - share) * (1.0 - lag_missed((1.0 - share) * tref_s));
  endfunction

  // Move of the next natural edge from the delay of the injected edge
  // An early natural edge (e < 0) delays the injected edge, and the delay carries into the
  // next period.
  function automatic real injection_shift(input real e);
    injection_shift = -injection_slope * clamp(e, -injection_range_s, injection_range_s);
  endfunction

  // Pump charge of one compared pair
  // A natural edge that leads the reference by more than the bound's window has its DN pulse
  // ended by the bound, and a reference edge during the bound's reset is lost, so the pair
  // delivers one whole bounded pulse.
  function automatic real pair_charge(input real e);
    if (e < -bound_window_s)
      pair_charge = -icp_a * bound_s;
    else
      pair_charge = icp_a * (clamp(e, -bound_s, bound_s) +
                             reset_s * (pump_mismatch + trim_code(trim) * trim_step));
  endfunction

  // Loop state
  real v = 0.0;
  real ring_v = 0.0;
  real close_share = 0.0;
  bit first_pair = 0;
  real carry = 0.0;
  real shift = 0.0;
  real drained = 0.0;
  real e_last = 0.0;
  real t_v = 0.0;
  real last_ref_fall = -1.0;
  real last_injection = 0.0;
  real ring_on_time = -1.0;
  real hold_opened_at = -1.0;
  real hold_closed_at = -1.0;
  bit hold_seen = 0;
  bit preset_seen = 0;
  bit injecting = 0;
  bit armed = 0;
  bit latch = 0;
  bit timer_lost = 1;
  bit bounded = 0;

  // Observations for the testbench
  int comparisons = 0;
  int escapes = 0;
  int protocol_errors = 0;
  int restarts = 0;
  int latches = 0;
  int bounded_first = 0;
  real history [HISTORY];
  event compared;

  initial begin
    early = 0;
    in_window = 0;
    div3 = 0;
  end

  assign ref_lost = latch | timer_lost;

  wire hold_closed = hold_n && !ref_lost;

  // Natural error of the pair that the next reference edge closes
  // The ring's starving bias follows vctrl with ring_lag_s. In the first period after a start
  // the ring runs close_share of the period on the held vctrl before the hold switch closes.
  // With follow set, the ring's state moves on to the end of the period.
  function automatic real natural_error(input bit follow);
    real f, span;
    span = (1.0 - close_share) * tref_s;
    f = ring_hz(band, close_share * ring_v + (1.0 - close_share) * (v + (ring_v - v) * lag_missed(span)));
    if (follow) begin
      ring_v = v + (ring_v - v) * lag_left(span);
      close_share = 0.0;
      first_pair = 0;
    end
    natural_error = ratio / f - tref_s + carry + shift;
  endfunction

  // End DN at the bound for a compared natural edge that meets no reference edge
  // The latch is armed from the second compared pair after a release only, because the first
  // pair carries the whole error of the restart. An armed latch opens the hold switch at once,
  // so the bounded pulse is all that reaches vctrl. Otherwise its charge is held until the
  // pair's reference edge, which charges the whole pair as every pair is charged at its end in
  // this model, or until the timer fires when no reference edge comes.
  function automatic void end_at_bound();
    bounded = 1;
    if (pump_en && hold_closed)
      drained = -icp_a * bound_s;
    if (comparisons > 0) begin
      latch = 1;
      latches++;
      $display("model: missed reference latched at %0.1f ns", $realtime);
      drain();
    end else begin
      bounded_first++;
      $display("model: first pair ended by the bound at %0.1f ns", $realtime);
    end
  endfunction

  function automatic void drain();
    advance();
    v = v + drained / cloop_f;
    drained = 0.0;
  endfunction

  // Droop of the held capacitor and the preset drive, up to now
  function automatic void advance();
    real now = $realtime;
    if (preset_seen)
      v = tap_v(code);
    else if (!hold_seen)
      v = v - leak_a * (now - t_v) * 1e-9 / cloop_f;
    t_v = now;
  endfunction

  // Step vctrl as the hold switch opens and closes
  always @(hold_closed or preset_en or code) begin
    advance();
    if (hold_closed && !hold_seen && !preset_en) begin
      v = v + reconnect_v;
      hold_closed_at = $realtime;
      if (injecting && first_pair)
        close_share = clamp(($realtime - last_injection) / (tref_s * 1e9), 0.0, 1.0);
    end
    if (!hold_closed && hold_seen && !preset_en) begin
      v = v + hold_open_v;
      hold_opened_at = $realtime;
    end
    hold_seen = hold_closed;
    preset_seen = preset_en;
    if (preset_en)
      v = tap_v(code);
  end

  // Restart bookkeeping
  always @(ring_en) begin
    if (ring_en)
      ring_on_time = $realtime;
  end

  always @(ring_en or inj_en or rst_n or ref_lost) begin
    if (!ring_en || !inj_en || !rst_n || ref_lost)
      injecting = 0;
    if (ring_en && inj_en && !rst_n)
      armed = 1;
    if (!ring_en)
      armed = 0;
    if (!rst_n)
      latch = 0;
  end

  // The ring must run a reference period before the release
  always @(posedge rst_n)
    if (inj_en && ring_en && params_ready && ($realtime - ring_on_time) < tref_s * 1e9) begin
      protocol_errors++;
      $display("model: rst_n released %0.1f ns after ring_en", $realtime - ring_on_time);
    end

  // A restart must release rst_n in the low half of ref_in, clear of the clk edge that retimes it
  always @(posedge rst_n)
    if (ref_in && inj_en && params_ready) begin
      protocol_errors++;
      $display("model: rst_n released in the high half of ref_in at %0.1f ns", $realtime);
    end

  // cmp_en must rise in the high half of ref_in, where cmpsync passes it once ref has fallen
  always @(posedge cmp_en)
    if (!ref_in && !ref_lost) begin
      protocol_errors++;
      $display("model: cmp_en rose while ref was high at %0.1f ns", $realtime);
    end

  // The tie switch must never face a closed hold switch
  always @(hold_n or pump_en)
    #0.001 if (hold_n && !pump_en) begin
      protocol_errors++;
      $display("model: hold closed with the pump disabled at %0.1f ns", $realtime);
    end

  // Injected edge: the reference rises inside the ring when ref_in falls
  always @(negedge ref_in) begin
    real e;
    bit lost;
    last_ref_fall = $realtime;
    advance();

    // Catch a bound that ended inside the poll's last step
    if (injecting && !ref_lost && cmp_en && !bounded && natural_error(0) < -bound_window_s)
      end_at_bound();
    lost = ref_lost || latch;

    if (injecting && !lost) begin
      last_injection = $realtime;
      bounded = 0;
      drained = 0.0;

      e = natural_error(1);
      shift = injection_shift(e);
      if (e > capture_early_s)
        carry = e - capture_early_s;
      else
        carry = 0.0;
      if (e < -capture_late_s) begin
        escapes++;
        carry = 0.0;
      end
      if (cmp_en) begin
        #(DECISION_NS);
        early = (arbiter_sense > 0.0) ? (e < arbiter_flip_s) : (e > arbiter_flip_s);
        in_window = (e < window_s) && (e > -window_s);
        e_last = e;
        comparisons++;
        if (comparisons <= HISTORY)
          history[comparisons - 1] = e;
        if (pump_en && hold_closed)
          v = v + pair_charge(e) / cloop_f;
        -> compared;
      end
    end else if (ring_en && inj_en && rst_n && !lost && params_ready) begin
      // The first reference edge after the release starts the ring
      if (!armed) begin
        protocol_errors++;
        $display("model: injection started without a restart at %0.1f ns", $realtime);
      end
      if (cmp_en) begin
        protocol_errors++;
        $display("model: detector enabled at the starting edge, %0.1f ns", $realtime);
      end
      // Step vctrl as the ring restarts with the hold open
      // The ring's bias starts from the stepped vctrl, and the restart's own error rides on
      // the first natural edge as a carry.
      if (!preset_en)
        v = v + restart_v;
      injecting = 1;
      armed = 0;
      ring_v = v;
      close_share = 0.0;
      first_pair = 1;
      carry = restart_error_s;
      shift = 0.0;
      drained = 0.0;
      bounded = 0;
      comparisons = 0;
      restarts++;
      last_injection = $realtime;
    end
  end

  // Reference detector: retriggerable timer and missed-reference latch
  always @(posedge timer_lost)
    if (drained != 0.0)
      drain();

  always @(negedge ref_in)
    if (timer_lost) begin
      #(REF_DET_CLEAR_NS);
      timer_lost = 0;
    end

  always begin
    #(POLL_NS);
    if (params_ready) begin
      real bound_end;
      if (last_ref_fall >= 0 && ($realtime - last_ref_fall) > TIMER_PERIODS * tref_s * 1e9)
        timer_lost = 1;

      // Watch the bound of a compared natural edge
      if (injecting && cmp_en && !latch && !bounded) begin
        bound_end = last_injection + (tref_s + natural_error(0) + bound_window_s) * 1e9;
        if ($realtime > bound_end && last_ref_fall <= last_injection)
          end_at_bound();
      end
    end
  end

  // div3: free running from the ring, or a quarter of the reference when injected
  wire running = ring_en && rst_n && (injecting || !inj_en || ref_lost);

  always begin
    real half;
    if (!params_ready || !running)
      #(POLL_NS);
    else begin
      half = injecting ? tref_s * 1e9 / 8.0 : 1.5e9 / ring_hz(band, v);
      #(half);
      if (running)
        div3 = !div3;
    end
  end

endmodule
