// Calibration bench: turnip_cal closed around the channel model on random or periodic hits.
`timescale 1ps / 1fs

module turnip_bench;

  localparam real    PERIOD_PS    = 1600.0;
  localparam int     BLOCK_HITS   = 1 << 15;    // one search step of turnip_cal
  localparam real    GAP_LIMIT_PS = 1.0;
  localparam longint CYCLE_LIMIT  = 1048576;

  // SETTINGS
  bit     trim;
  string  expected;
  string  source;
  real    hit_mhz;
  real    hit_period_ps;
  real    hit_phase_ps;
  int     code5_value;
  longint seed;
  int     start_hits;
  int     drop_hits;
  int     raise_hits;
  bit     second_start;
  real    bias_from;
  real    bias_ramp_us;
  int     max_hits;
  int     restart_min_hits;
  int     min_out_of_order;
  real    bin_tolerance_ps;

  task automatic read_settings();
    trim = $test$plusargs("trim");
    if (!$value$plusargs("expect=%s", expected))              expected = "done";
    if (!$value$plusargs("hits=%s", source))                  source = "random";
    if (!$value$plusargs("hit_mhz=%f", hit_mhz))              hit_mhz = 250.0;
    if (!$value$plusargs("hit_period_ps=%f", hit_period_ps))  hit_period_ps = 1.0e6 / hit_mhz;
    if (!$value$plusargs("hit_phase_ps=%f", hit_phase_ps))    hit_phase_ps = 0.0;
    if (!$value$plusargs("code5=%d", code5_value))            code5_value = 145;
    if (!$value$plusargs("seed=%d", seed))                    seed = 1;
    if (!$value$plusargs("start_hits=%d", start_hits))        start_hits = 0;
    if (!$value$plusargs("drop_hits=%d", drop_hits))          drop_hits = 0;
    if (!$value$plusargs("raise_hits=%d", raise_hits))        raise_hits = 0;
    second_start = $test$plusargs("second_start");
    if (!$value$plusargs("bias_from=%f", bias_from))          bias_from = 1.0;
    if (!$value$plusargs("bias_ramp_us=%f", bias_ramp_us))    bias_ramp_us = 0.0;
    if (!$value$plusargs("max_hits=%d", max_hits))            max_hits = 1000000;
    if (!$value$plusargs("restart_min_hits=%d", restart_min_hits)) restart_min_hits = 0;
    if (!$value$plusargs("min_out_of_order=%d", min_out_of_order)) min_out_of_order = 0;
    if (!$value$plusargs("bin_tolerance_ps=%f", bin_tolerance_ps)) bin_tolerance_ps = 12.0;

    if (source != "random" && source != "periodic")
      $fatal(1, "bench: hit source %s is neither random nor periodic", source);
    if (source == "random" && 1.0e6 / hit_mhz <= PERIOD_PS)
      $fatal(1, "bench: random hits need a mean rate below 625 MHz");
    if (code5_value < 0 || code5_value > 255) $fatal(1, "bench: code5 %0d out of range", code5_value);
    if (drop_hits > 0 && raise_hits <= drop_hits) $fatal(1, "bench: start must be raised after it drops");
  endtask

  // RANDOM SOURCE
  longint unsigned random_state;

  function automatic real uniform();
    longint unsigned z;
    random_state = random_state + 64'h9e3779b97f4a7c15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // DESIGN AND MODEL
  logic       hit = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [4:0] therm;
  logic [7:0] code1, code2, code3, code4;
  logic [7:0] code5;
  logic       done, cal_error;
  real        bias_scale = 1.0;
  real        edge_ps [5];

  turnip_cal dut (
    .hit_clk  (hit),
    .rst_n    (rst_n),
    .start    (start),
    .therm    (therm),
    .code1    (code1),
    .code2    (code2),
    .code3    (code3),
    .code4    (code4),
    .done     (done),
    .cal_error(cal_error)
  );

  turnip_model model (
    .hit       (hit),
    .code1     (code1),
    .code2     (code2),
    .code3     (code3),
    .code4     (code4),
    .code5     (code5),
    .bias_scale(bias_scale),
    .therm     (therm),
    .edge1_ps  (edge_ps[0]),
    .edge2_ps  (edge_ps[1]),
    .edge3_ps  (edge_ps[2]),
    .edge4_ps  (edge_ps[3]),
    .edge5_ps  (edge_ps[4])
  );

  // HIT SOURCE
  // Random hits are at least one period apart, with an exponential excess that gives the
  // mean rate, and each stays high for 40 to 60 % of the interval to the next hit.
  longint hit_count = 0;
  longint request_hit = 0;
  real    request_time = 0.0;
  bit     calibrating = 1'b0;
  bit     timed_out = 1'b0;

  real    phases [$];
  bit     flagged = 1'b0;
  real    largest_gap_ps = 0.0;

  function automatic real next_interval();
    if (source == "periodic") return hit_period_ps;
    return PERIOD_PS - (1.0e6 / hit_mhz - PERIOD_PS) * $ln(uniform());
  endfunction

  function automatic real block_gap();
    real widest;
    phases.sort();
    widest = phases[0] + PERIOD_PS - phases[phases.size() - 1];
    for (int i = 1; i < phases.size(); i++)
      if (phases[i] - phases[i - 1] > widest) widest = phases[i] - phases[i - 1];
    return widest;
  endfunction

  initial begin : hits
    real interval;
    real high;
    real phase;
    read_settings();
    random_state = 64'(seed) ^ 64'h2545f4914f6cdd1d;
    if (source == "periodic") #(2.0 * PERIOD_PS + hit_phase_ps);
    else                      #(PERIOD_PS * (1.0 + uniform()));
    forever begin
      interval = next_interval();
      high     = interval * ((source == "periodic") ? 0.5 : 0.4 + 0.2 * uniform());
      hit = 1'b1;
      hit_count++;

      // Phase coverage of every block of hits while calibrating
      if (calibrating) begin
        phase = $realtime - PERIOD_PS * $floor($realtime / PERIOD_PS);
        phases.push_back(phase);
        if (phases.size() == BLOCK_HITS) begin
          phase = block_gap();
          if (phase > largest_gap_ps) largest_gap_ps = phase;
          if (phase > GAP_LIMIT_PS) flagged = 1'b1;
          phases.delete();
        end
        if (hit_count - request_hit > max_hits) timed_out = 1'b1;
      end

      #(high) hit = 1'b0;
      #(interval - high);
    end
  end

  // OUT-OF-ORDER WORDS
  // Words that no order of rising and then falling edges gives, such as 11101
  longint out_of_order = 0;

  function automatic bit in_order(input logic [4:0] word);
    case (word)
      5'b00000, 5'b00001, 5'b00011, 5'b00111, 5'b01111, 5'b11111,
      5'b11110, 5'b11100, 5'b11000, 5'b10000: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  always @(negedge hit) if (calibrating && !in_order(therm)) out_of_order++;

  // BIAS RAMP
  // The DAC currents come in linearly from bias_from over bias_ramp_us after a request.
  event bias_start;

  initial begin : bias
    @(bias_start);
    if (bias_ramp_us > 0.0) begin
      for (int i = 0; i <= 1000; i++) begin
        bias_scale = bias_from + (1.0 - bias_from) * i / 1000.0;
        #(bias_ramp_us * 1.0e3);
      end
    end
    bias_scale = 1.0;
  end

  // SEQUENCE
  task automatic wait_hits(input longint count);
    longint target;
    target = hit_count + count;
    while (hit_count < target) @(posedge hit);
  endtask

  // Raised between hits, so the synchroniser sees an asynchronous edge
  task automatic request();
    #(PERIOD_PS * 0.37);
    start        = 1'b1;
    request_time = $realtime;
    request_hit  = hit_count;
    calibrating  = 1'b1;
    flagged      = 1'b0;
    largest_gap_ps = 0.0;
    phases.delete();
  endtask

  bit  cleared = 1'b1;
  bit  early_end = 1'b0;
  bit  first_done = 1'b0;

  task automatic check_cleared();
    wait_hits(8);
    if (done || cal_error) cleared = 1'b0;
  endtask

  initial begin : sequence_
    read_settings();
    code5 = 8'(code5_value);
    #(10.0e3);
    rst_n = 1'b1;
    wait_hits(32);

    request();
    if (bias_from != 1.0) begin
      bias_scale = bias_from;
      ->bias_start;
    end
    if (start_hits > 0) begin
      wait_hits(start_hits);
      #(PERIOD_PS * 0.21) start = 1'b0;
    end

    // Start dropped and raised again during the search
    if (drop_hits > 0) begin
      wait_hits(drop_hits);
      if (done || cal_error) early_end = 1'b1;
      #(PERIOD_PS * 0.21) start = 1'b0;
      wait_hits(raise_hits - drop_hits);
      request();
      check_cleared();
    end

    // A second request once the first calibration has ended
    if (second_start) begin
      wait (done || cal_error || timed_out);
      first_done = done;
      wait_hits(200);
      start = 1'b0;
      wait_hits(200);
      request();
      check_cleared();
    end

    wait (done || cal_error || timed_out);
    calibrating = 1'b0;
    report();
    $finish;
  end

  // RESULTS
  task automatic report();
    real    bin [4];
    real    bin_error;
    longint cycles;
    longint calibration_hits;
    bit     pass;
    string  reason;

    cycles = longint'($ceil(($realtime - request_time) / PERIOD_PS));
    calibration_hits = hit_count - request_hit;
    bin_error = 0.0;
    for (int k = 0; k < 4; k++) begin
      bin[k] = edge_ps[k + 1] - edge_ps[k];
      if (bin[k] - 50.0 > bin_error) bin_error = bin[k] - 50.0;
      if (50.0 - bin[k] > bin_error) bin_error = 50.0 - bin[k];
    end

    if (timed_out && trim)
      $fatal(1, "bench: no done or cal_error within %0d hits", max_hits);

    $display("code1 = %0d", code1);
    $display("code2 = %0d", code2);
    $display("code3 = %0d", code3);
    $display("code4 = %0d", code4);
    $display("done = %0d", done);
    $display("cal_error = %0d", cal_error);
    $display("cal_cycles = %0d", cycles);
    for (int k = 0; k < 4; k++) $display("model_bin%0d_ps = %.3f", k + 1, bin[k]);
    $display("model_bin_error_ps = %.3f", bin_error);
    $display("hits = %0d", calibration_hits);
    if (trim) return;

    $display("largest_gap_ps = %.3f", largest_gap_ps);
    $display("flagged = %0d", flagged);
    $display("out_of_order_words = %0d", out_of_order);

    pass   = 1'b0;
    reason = "";
    if (timed_out) begin
      reason = $sformatf("no done or cal_error within %0d hits", max_hits);
    end else begin
      case (expected)
        "done": begin
          if (!done || cal_error)           reason = "ended in cal_error";
          else if (bin_error > bin_tolerance_ps)
            reason = $sformatf("bin error %.2f ps over %.1f ps", bin_error, bin_tolerance_ps);
          else if (cycles > CYCLE_LIMIT)    reason = $sformatf("took %0d cycles", cycles);
          else if (out_of_order < min_out_of_order)
            reason = $sformatf("only %0d out-of-order words", out_of_order);
          else                              pass = 1'b1;
        end
        "cal_error": begin
          if (!cal_error || done)
            reason = $sformatf("ended in done with a bin error of %.2f ps", bin_error);
          else
            pass = 1'b1;
        end
        "any": begin
          if (done == cal_error)            reason = "ended in neither done nor cal_error";
          else if (done && bin_error > bin_tolerance_ps)
            reason = $sformatf("ended in done with a bin error of %.2f ps", bin_error);
          else if (done && cycles > CYCLE_LIMIT) reason = $sformatf("took %0d cycles", cycles);
          else                              pass = 1'b1;
        end
        "restart": begin
          if (early_end)                    reason = "ended before start dropped";
          else if (second_start && !first_done) reason = "first calibration ended in cal_error";
          else if (!cleared)                reason = "done or cal_error held after a new request";
          else if (!done || cal_error)      reason = "restarted calibration ended in cal_error";
          else if (bin_error > bin_tolerance_ps)
            reason = $sformatf("bin error %.2f ps over %.1f ps", bin_error, bin_tolerance_ps);
          else if (calibration_hits < restart_min_hits)
            reason = $sformatf("restarted calibration took only %0d hits", calibration_hits);
          else                              pass = 1'b1;
        end
        default: $fatal(1, "bench: unknown expected outcome %s", expected);
      endcase
    end
    $display("case_pass = %0d", pass);
    if (!pass) $display("miss: expected %s, %s", expected, reason);
  endtask

endmodule
