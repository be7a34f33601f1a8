// Code-density calibration of TURNIP delay cells 1 to 4 against the fixed fifth cell.
module turnip_cal #(
  parameter int         WAIT_LOG2   = 13,     // hits for the bias after a start request
  parameter int         STEP_LOG2   = 15,     // hits counted in every search step
  parameter int         SKIP_LAPS   = 4,      // laps of 16 hits dropped after a code change
  parameter int         FINE_STEPS  = 2,
  parameter int         HOLD_COUNTS = 32,     // fine step dead band, 1.6 ps at 2^15 hits
  parameter int         CHECK_PS    = 12,     // final bin tolerance
  parameter int         GAP_PS      = 12,     // final bin change between the half steps
  parameter int         ABSENT_LOG2 = 7,      // hits outside bins 1 to 4 before a marker
  parameter logic [7:0] START_CODE  = 8'd128
) (
  input  logic       hit_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] therm,
  output logic [7:0] code1,
  output logic [7:0] code2,
  output logic [7:0] code3,
  output logic [7:0] code4,
  output logic       done,
  output logic       cal_error
);

  // SIZES AND TARGETS
  // The slow corner leaves room for only a few gates between flip-flops at 1.6 ns, so
  // counts are built from 4-bit segments joined by registered carries, comparisons take
  // two registered stages, and a high-fanout clear is handed on from counter to counter.
  // Every register that carries a count or history from hit to hit is reset or cleared
  // at a start request, so that no power-up value reaches a calibration. Pipeline stages
  // and registers loaded before they are read are neither.
  localparam int SAR_STEPS     = 9;
  localparam int LAST_STEP     = SAR_STEPS + FINE_STEPS - 1;
  localparam int BIN_BITS      = STEP_LOG2 + 2;
  localparam int STEP_HITS     = 1 << STEP_LOG2;
  localparam int HALF_HITS     = STEP_HITS / 2;
  localparam int WAIT_LAPS     = (1 << WAIT_LOG2) / 16;
  localparam int HALF_LAPS     = HALF_HITS / 16;
  localparam int LAP_BITS      = (WAIT_LOG2 > STEP_LOG2 - 1) ? WAIT_LOG2 - 3 : STEP_LOG2 - 4;
  localparam int BIN_OFFSET    = STEP_HITS;         // keeps signed counts and gaps positive
  localparam int BIN_MIDDLE    = 1 << (BIN_BITS - 1);
  localparam int BIN_TOLERANCE = (STEP_HITS * CHECK_PS) / 1600;
  localparam int GAP_TOLERANCE = (HALF_HITS * GAP_PS) / 1600;
  localparam int TIME_BITS     = STEP_LOG2 + 1;
  localparam int END_BITS      = STEP_LOG2 - 5;     // laps of a half step
  localparam int FLUSH_LAST    = 11;
  localparam int CHECK_SAMPLE  = 10;
  localparam int CHECK_LAST    = 12;

  // One-hot sequence states
  localparam int IDLE   = 0;
  localparam int SETTLE = 1;
  localparam int COUNT  = 2;
  localparam int FLUSH  = 3;
  localparam int CHECK  = 4;

  // CLOCK
  // Every register runs on the falling edge of the hit, where therm is taken, so that the
  // tree has one branch and no path inside has only part of a period
  logic clock;

  assign clock = ~hit_clk;

  // RESET AND START
  logic [1:0] reset_pipe;
  logic       reset_n;
  logic [2:0] start_pipe;
  logic       request;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      start_pipe <= 3'b000;
      request    <= 1'b0;
    end else begin
      start_pipe <= {start_pipe[1:0], start};
      request    <= start_pipe[1] & ~start_pipe[2];
    end
  end

  // THERM CAPTURE
  // The sense flops hold their decision while the hit is low, so therm is taken on the
  // falling edge and registered again on the next falling edge against metastability.
  // Neither register is reset, which keeps the reset off the half-cycle path from therm.
  logic [4:0] therm_fall;
  logic [4:0] therm_sync;
  logic [3:0] cell_hit;

  always_ff @(posedge clock) therm_fall <= therm;
  always_ff @(posedge clock) therm_sync <= therm_fall;

  // A cell counts hits with its own bit set and therm[4] clear, so a bin is a difference
  // of counts and an out-of-order word such as 11101 falls into no wrong bin
  assign cell_hit = therm_sync[3:0] & {4{~therm_sync[4]}};

  // SEQUENCE STATE
  logic [4:0] state;
  logic [3:0] step;
  logic [3:0] flush_count;
  logic       flush_end;
  logic [3:0] check_index;
  logic       counting;
  logic       timing;
  logic       second_half;
  logic       clear_counts;
  logic       update;
  logic       fine;
  logic       last_step;
  logic [7:0] move;
  logic       bin_bad;
  logic       code_at_rail;
  logic       timer_restart;
  logic       end_armed;
  logic       end_settled;     // end compare holds the new end lap
  logic       window_start;
  logic       period_valid;
  logic       wait_structured;
  logic       window_aligned;
  logic       step_structured;
  logic       locked_now;

  // HIT TIMER
  // Laps of 16 hits, counted in segments. The last lap of a window is known several
  // hits before its end, and only once the lap count has been cleared and compared.
  logic [3:0]          lap_hits;
  logic                lap_end;
  logic                lap_armed;
  logic                last_lap;
  logic                window_end;
  logic                mode_wait, mode_half, mode_skip;
  logic [LAP_BITS-1:0] laps;
  logic                last_marked;
  logic                wait_over;
  logic                laps_clear;
  logic                wait_equal, half_equal, skip_equal, end_equal, limit_equal;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      lap_hits   <= 4'd0;
      lap_end    <= 1'b0;
      window_end <= 1'b0;
      lap_armed  <= 1'b0;
      last_lap   <= 1'b0;
      last_marked <= 1'b0;
      wait_over  <= 1'b0;
    end else if (timer_restart) begin
      lap_hits   <= 4'd0;
      lap_end    <= 1'b0;
      window_end <= 1'b0;
      lap_armed  <= 1'b0;
      last_lap   <= 1'b0;
      last_marked <= 1'b0;
      wait_over  <= 1'b0;
    end else begin
      if (timing) begin
        lap_hits   <= lap_hits + 4'd1;
        lap_end    <= (lap_hits == 4'd14);
        window_end <= (lap_hits == 4'd14) & last_lap;
      end else begin
        window_end <= 1'b0;
      end
      if (lap_hits == 4'd8) lap_armed <= 1'b1;

      // A hit that sweeps slowly holds the bias wait until two passage markers give its
      // period, so that the first step can end on a marker too; 2^15 hits at most
      if (lap_armed && mode_wait && wait_equal) wait_over <= 1'b1;
      last_marked <= lap_armed & mode_half & second_half & end_settled & end_equal;
      last_lap    <= lap_armed & ((mode_wait & (wait_equal | wait_over) &
                                   (~wait_structured | period_valid)) |
                                  (mode_wait & limit_equal) |
                                  (mode_half & half_equal) | (mode_skip & skip_equal) |
                                  (mode_half & second_half & end_settled & end_equal));
    end
  end

  always_ff @(posedge clock) laps_clear <= timer_restart;

  turnip_cal_counter #(.WIDTH(LAP_BITS)) lap_counter (
    .clk(clock), .rst_n(reset_n), .clear(laps_clear), .up(lap_end & timing), .down(1'b0), .value(laps));

  turnip_cal_equal #(.WIDTH(LAP_BITS), .LIMIT(LAP_BITS'(WAIT_LAPS - 1))) wait_compare (
    .clk(clock), .value(laps), .equal(wait_equal));
  turnip_cal_equal #(.WIDTH(LAP_BITS), .LIMIT(LAP_BITS'(HALF_LAPS - 1))) half_compare (
    .clk(clock), .value(laps), .equal(half_equal));
  turnip_cal_equal #(.WIDTH(LAP_BITS), .LIMIT(LAP_BITS'(SKIP_LAPS - 1))) skip_compare (
    .clk(clock), .value(laps), .equal(skip_equal));
  turnip_cal_equal #(.WIDTH(LAP_BITS), .LIMIT({LAP_BITS{1'b1}})) limit_compare (
    .clk(clock), .value(laps), .equal(limit_equal));

  // PASSAGE MARKERS
  // A periodic hit near a simple fraction of 625 MHz sweeps its phases past the edges a
  // few times a step, and a count over part of a sweep is biased. Such a hit leaves bins
  // 1 to 4 empty for long stretches, and a passage starts with the first hit inside
  // after 2^ABSENT_LOG2 hits outside. Random hits practically never give one. A hit that
  // leaves jitters back in for a while, so the absence must also exceed 1/16 of the
  // time since the last marker, which a hit that jitters at the edge it left does not.
  // That time starts again at a start request, and with a step that follows one without
  // any such absence, when wider bins held the hit inside throughout.
  logic [3:0]           time_low;
  logic                 lap_tick;          // last hit of a time lap
  logic                 episode_up, age_up;
  logic [STEP_LOG2-4:0] last_age;          // laps since the last marker
  logic [11:0]          absent;
  logic                 absent_full;
  logic                 absent_long;
  logic [11:0]          episode;           // laps since the passage started
  logic [11:0]          episode_laps;      // at the last hit inside
  logic                 episode_clear;
  logic                 absence_in_step;
  logic                 marker;

  assign absent_full = |absent[11:ABSENT_LOG2];

  turnip_cal_counter #(.WIDTH(12)) absent_counter (
    .clk(clock), .rst_n(reset_n), .clear(cell_hit[0]), .up(~absent[11]), .down(1'b0), .value(absent));

  turnip_cal_counter #(.WIDTH(12)) episode_counter (
    .clk(clock), .rst_n(reset_n), .clear(episode_clear), .up(episode_up), .down(1'b0), .value(episode));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)         episode_laps <= 12'd0;
    else if (request)     episode_laps <= 12'd0;
    else if (cell_hit[0]) episode_laps <= episode;
  end

  turnip_cal_at_least #(.WIDTH(12)) long_compare (
    .clk(clock), .value(absent), .limit(episode_laps), .at_least(absent_long));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      marker          <= 1'b0;
      episode_clear   <= 1'b0;
      absence_in_step <= 1'b0;
    end else begin
      marker          <= cell_hit[0] & absent_full & absent_long;
      episode_clear   <= (cell_hit[0] & absent_full & absent_long) | (window_start & ~absence_in_step) |
                         request;
      if (window_start)     absence_in_step <= 1'b0;
      else if (absent_full) absence_in_step <= 1'b1;
    end
  end

  // Hit time, free running. The upper part moves once a lap and has settled by the
  // lap's fourth hit, so a marker early in a lap reads it a few hits later.
  logic [TIME_BITS-5:0] time_high;
  logic                 high_wait;         // upper part not yet read
  logic                 mark_ready;
  logic                 mark_in_window;
  logic [TIME_BITS-1:0] mark_time;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      time_low   <= 4'd0;
      lap_tick   <= 1'b0;
      episode_up <= 1'b0;
      age_up     <= 1'b0;
    end else begin
      time_low   <= time_low + 4'd1;
      lap_tick   <= (time_low == 4'd14);
      episode_up <= (time_low == 4'd14) & ~episode[11];
      age_up     <= (time_low == 4'd14) & ~last_age[STEP_LOG2-4];
    end
  end

  turnip_cal_counter #(.WIDTH(TIME_BITS - 4)) time_counter (
    .clk(clock), .rst_n(reset_n), .clear(1'b0), .up(lap_tick), .down(1'b0), .value(time_high));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      high_wait      <= 1'b0;
      mark_ready     <= 1'b0;
      mark_in_window <= 1'b0;
    end else begin
      mark_ready <= (marker && time_low >= 4'd3) || (high_wait && time_low == 4'd3);
      if (marker) begin
        mark_in_window <= counting;
        high_wait      <= (time_low < 4'd3);
      end else if (time_low == 4'd3) begin
        high_wait      <= 1'b0;
      end
    end
  end

  always_ff @(posedge clock) begin
    if (marker) mark_time[3:0] <= time_low;
    if ((marker && time_low >= 4'd3) || (high_wait && time_low == 4'd3))
      mark_time[TIME_BITS-1:4] <= time_high;
  end

  // Markers repeat once a passage, whatever the codes, but a code change moves them
  // along, so a step finds its own. The period is the span of the last two markers with
  // no code change between them. The first marker in a step stands a period after a
  // reference of its own, so a later marker in the step is a whole number of passages on
  // from it, and the step ends as many hits after that marker as the step began after
  // the reference, rounded up to a lap. The step can then end early in its second half,
  // and counts are taken against the hits counted.
  logic [TIME_BITS-1:0]   last_time, prior_time;
  logic                   last_clear;
  logic                   last_seen;
  logic                   codes_held;        // no code change since the last marker
  logic                   pair_usable;
  logic [TIME_BITS-1:0]   pair_span;
  logic [TIME_BITS-1:0]   period;
  logic [3:0]             pair_wait;
  logic                   pair_take;         // the period is loaded next cycle
  logic                   first_seen;        // a marker in this step
  logic                   span_first;
  logic [TIME_BITS-1:0]   reference_time;
  logic [TIME_BITS-1:0]   reference_difference;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [TIME_BITS-1:0]   span, span_marker;  // hits within a lap do not move the end
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0]             span_wait;
  logic                   reference_take;
  logic                   span_ready;
  logic [END_BITS-1:0]    end_lap;
  logic [1:0]             end_delay;

  assign span = span_first ? period : span_marker;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      last_clear      <= 1'b0;
      last_seen       <= 1'b0;
      pair_wait       <= 4'd0;
      pair_take       <= 1'b0;
      reference_take  <= 1'b0;
      codes_held      <= 1'b0;
      pair_usable     <= 1'b0;
      period_valid    <= 1'b0;
      first_seen      <= 1'b0;
      span_first      <= 1'b0;
      wait_structured <= 1'b0;
      span_wait       <= 4'd0;
      span_ready      <= 1'b0;
      end_armed       <= 1'b0;
      end_delay       <= 2'b00;
    end else begin
      last_clear <= mark_ready;
      span_ready <= 1'b0;

      // Period from two markers at the same codes, less than a step apart
      if (mark_ready) begin
        last_seen   <= 1'b1;
        pair_usable <= last_seen & codes_held & ~last_age[STEP_LOG2-4];
        pair_wait   <= 4'd12;
      end else if (pair_wait != 4'd0) begin
        pair_wait   <= pair_wait - 4'd1;
      end
      if (request) begin
        last_seen    <= 1'b0;
        period_valid <= 1'b0;
      end else if (pair_take) begin
        period_valid <= 1'b1;
      end
      pair_take <= (pair_wait == 4'd2) & pair_usable & ~pair_span[TIME_BITS-1];
      if (mark_ready)  codes_held <= 1'b1;
      else if (update) codes_held <= 1'b0;

      if (request)                       wait_structured <= 1'b0;
      else if (mode_wait && absent_full) wait_structured <= 1'b1;

      // The span and the step's reference settle two bits a cycle
      if (mark_ready && mark_in_window && (first_seen || period_valid)) begin
        span_wait  <= 4'd12;
        span_first <= ~first_seen;
      end else if (span_wait != 4'd0) begin
        span_wait  <= span_wait - 4'd1;
      end
      span_ready     <= (span_wait == 4'd1);
      reference_take <= (span_wait == 4'd2) & span_first;

      if (window_start)                                      first_seen <= 1'b0;
      else if (mark_ready && mark_in_window && period_valid) first_seen <= 1'b1;

      // The end compare takes two cycles to see a new end lap, and until then it may
      // match the last one against laps just cleared
      if (clear_counts) end_armed <= 1'b0;
      else if (span_ready && span[TIME_BITS-1:STEP_LOG2-1] == 2'b01) end_armed <= 1'b1;
      if (clear_counts) end_delay <= 2'b00;
      else              end_delay <= {end_delay[0], end_armed};
    end
  end

  assign end_settled = end_delay[1];

  always_ff @(posedge clock) begin
    if (mark_ready) begin
      last_time  <= mark_time;
      prior_time <= last_time;
    end
    if (pair_take)      period <= pair_span;
    if (reference_take) reference_time <= reference_difference;
  end

  always_ff @(posedge clock)
    if (span_ready && span[TIME_BITS-1:STEP_LOG2-1] == 2'b01) end_lap <= span[STEP_LOG2-2:4];

  turnip_cal_counter #(.WIDTH(STEP_LOG2 - 3)) age_counter (
    .clk(clock), .rst_n(reset_n), .clear(last_clear), .up(age_up), .down(1'b0), .value(last_age));

  turnip_cal_subtract #(.WIDTH(TIME_BITS)) pair_subtract (
    .clk(clock), .minuend(last_time), .subtrahend(prior_time), .difference(pair_span));

  turnip_cal_subtract #(.WIDTH(TIME_BITS)) reference_subtract (
    .clk(clock), .minuend(mark_time), .subtrahend(period), .difference(reference_difference));

  turnip_cal_subtract #(.WIDTH(TIME_BITS)) span_subtract (
    .clk(clock), .minuend(mark_time), .subtrahend(reference_time), .difference(span_marker));

  turnip_cal_same #(.WIDTH(LAP_BITS)) end_compare (
    .clk(clock), .first(laps), .second(LAP_BITS'(end_lap)), .same(end_equal));

  // LOCKED HITS
  // A hit locked to 625 MHz, or nearly so, by a ratio with a larger denominator lands on a
  // comb of phases that fills every bin and gives no marker; its counts step with whole
  // phases of the comb. Between the late cell's rising and the early cells' falling
  // edges (word 10000), which calibration does not move, such a hit returns in a pattern
  // of up to eight intervals that holds while the comb stands still. Random hits repeat
  // one by chance about once in 15 returns, and a hit that is not locked breaks its
  // pattern well before 512 repeats.
  localparam int RUN_BITS = 10;                  // 512 repeats of one pattern

  logic                      late_hit, late_event;
  logic [7:0]                since_late;
  logic [7:0]                interval;
  logic [63:0]               intervals;          // the last eight, newest first
  logic [7:0]                repeats;
  logic                      repeats_valid;
  logic [8*RUN_BITS-1:0]     runs;
  logic [7:0]                run_long;

  assign late_hit = therm_sync == 5'b10000;

  turnip_cal_counter #(.WIDTH(8)) late_counter (
    .clk(clock), .rst_n(reset_n), .clear(late_hit), .up(~&since_late), .down(1'b0), .value(since_late));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      interval  <= 8'd0;
      intervals <= 64'd0;
    end else begin
      interval <= since_late;
      if (late_event) intervals <= {intervals[55:0], interval};
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      late_event    <= 1'b0;
      repeats_valid <= 1'b0;
      locked_now    <= 1'b0;
    end else begin
      late_event    <= late_hit;
      repeats_valid <= late_event;
      locked_now    <= |run_long;
    end
  end

  for (genvar m = 0; m < 8; m++) begin : pattern
    assign run_long[m] = runs[RUN_BITS*m + RUN_BITS - 1];

    always_ff @(posedge clock) repeats[m] <= interval == intervals[8*m +: 8];

    turnip_cal_counter #(.WIDTH(RUN_BITS)) run_counter (
      .clk(clock), .rst_n(reset_n), .clear(repeats_valid & ~repeats[m]),
      .up(repeats_valid & repeats[m] & ~run_long[m]), .down(1'b0), .value(runs[RUN_BITS*m +: RUN_BITS]));
  end

  // COUNTS
  // Per cell the hits between its edge and the late edge, less its target share of the
  // hits counted, (4 - k) in every 32; per bin the difference of two cell counts up in
  // the first half step and down in the second
  logic [4*BIN_BITS-1:0] cell_count;
  logic [4*BIN_BITS-1:0] gap_count;
  logic [7:0]            clear_chain;    // one clear a counter, handed on a cycle apart
  logic [4:0]            share_phase;

  always_ff @(posedge clock) clear_chain <= {clear_chain[6:0], clear_counts};

  always_ff @(posedge clock) begin
    if (clear_counts)  share_phase <= 5'd0;
    else if (counting) share_phase <= share_phase + 5'd1;
  end

  for (genvar k = 0; k < 4; k++) begin : counts
    logic cell_up, share_down, gap_up, gap_down;
    logic next_hit;

    assign next_hit = (k == 3) ? 1'b0 : cell_hit[(k + 1) % 4];

    always_ff @(posedge clock) begin
      cell_up    <= counting & cell_hit[k];
      share_down <= counting & (share_phase < 5'(4 - k));
      gap_up     <= counting & (second_half ? ~cell_hit[k] & next_hit : cell_hit[k] & ~next_hit);
      gap_down   <= counting & (second_half ? cell_hit[k] & ~next_hit : ~cell_hit[k] & next_hit);
    end

    turnip_cal_counter #(.WIDTH(BIN_BITS), .PRESET(BIN_BITS'(BIN_OFFSET))) cell_counter (
      .clk(clock), .rst_n(reset_n), .clear(clear_chain[2*k]),
      .up(cell_up), .down(share_down), .value(cell_count[BIN_BITS*k +: BIN_BITS]));

    turnip_cal_counter #(.WIDTH(BIN_BITS), .PRESET(BIN_BITS'(BIN_OFFSET))) gap_counter (
      .clk(clock), .rst_n(reset_n), .clear(clear_chain[2*k+1]),
      .up(gap_up), .down(gap_down), .value(gap_count[BIN_BITS*k +: BIN_BITS]));
  end

  // DECISIONS AND CODES
  // Cell k's count is the sum of bins k to 4, so its target is N (5 - k) / 32 of N hits.
  // Fewer hits than the target means a late edge, which needs more current and a higher
  // code. Decisions and both candidate codes are worked out on every cycle and taken at
  // update.
  logic [31:0] codes;
  logic [3:0]  rail;

  for (genvar k = 0; k < 4; k++) begin : decision
    logic [BIN_BITS-1:0] value;
    logic       search_below, fine_below, fine_not_above;
    logic       below, above;
    logic       take_raised, take_lowered;   // the update, decided a cycle ahead
    logic [23:0] code_stage, move_stage;
    logic [31:0] sum_stage, difference_stage;
    logic [3:0]  carry_stage, borrow_stage;
    logic [7:0]  raised, lowered;
    logic [7:0]  code;

    assign value = cell_count[BIN_BITS*k +: BIN_BITS];
    assign code  = codes[8*k +: 8];

    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_OFFSET))) search_compare (
      .clk(clock), .value(value), .less(search_below));
    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_OFFSET - HOLD_COUNTS))) low_compare (
      .clk(clock), .value(value), .less(fine_below));
    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_OFFSET + HOLD_COUNTS + 1))) high_compare (
      .clk(clock), .value(value), .less(fine_not_above));

    // Candidate codes, two bits a stage, then held at the rails
    for (genvar j = 0; j < 4; j++) begin : stage
      /* verilator lint_off UNUSEDSIGNAL */
      logic [7:0] code_in, move_in;       // each stage takes two bits of the forwarded code
      /* verilator lint_on UNUSEDSIGNAL */
      logic [7:0] sum_in, difference_in;
      logic       carry_in, borrow_in;
      logic [2:0] pair_sum, pair_difference;

      if (j == 0) begin : first
        assign code_in       = code;
        assign move_in       = move;
        assign sum_in        = 8'd0;
        assign difference_in = 8'd0;
        assign carry_in      = 1'b0;
        assign borrow_in     = 1'b0;
      end else begin : next
        assign code_in       = code_stage[8*(j-1) +: 8];
        assign move_in       = move_stage[8*(j-1) +: 8];
        assign sum_in        = sum_stage[8*(j-1) +: 8];
        assign difference_in = difference_stage[8*(j-1) +: 8];
        assign carry_in      = carry_stage[j-1];
        assign borrow_in     = borrow_stage[j-1];
      end

      assign pair_sum        = {1'b0, code_in[2*j +: 2]} + {1'b0, move_in[2*j +: 2]} + {2'b00, carry_in};
      assign pair_difference = {1'b0, code_in[2*j +: 2]} - {1'b0, move_in[2*j +: 2]} - {2'b00, borrow_in};

      if (j < 3) begin : forward
        always_ff @(posedge clock) begin
          code_stage[8*j +: 8] <= code_in;
          move_stage[8*j +: 8] <= move_in;
        end
      end

      always_ff @(posedge clock) begin
        sum_stage[8*j +: 8]  <= sum_in;
        difference_stage[8*j +: 8] <= difference_in;
        sum_stage[8*j + 2*j +: 2]        <= pair_sum[1:0];
        difference_stage[8*j + 2*j +: 2] <= pair_difference[1:0];
        carry_stage[j]  <= pair_sum[2];
        borrow_stage[j] <= pair_difference[2];
      end
    end

    always_ff @(posedge clock) begin
      below   <= fine ? fine_below : search_below;
      above   <= fine ? ~fine_not_above : ~search_below;
      raised  <= carry_stage[3] ? 8'd255 : sum_stage[31:24];
      lowered <= borrow_stage[3] ? 8'd0 : difference_stage[31:24];
    end

    always_ff @(posedge clock or negedge reset_n) begin
      if (!reset_n) begin
        codes[8*k +: 8] <= START_CODE;
        rail[k]         <= 1'b0;
        take_raised     <= 1'b0;
        take_lowered    <= 1'b0;
      end else begin
        take_raised  <= ~request & state[FLUSH] & flush_end & below;
        take_lowered <= ~request & state[FLUSH] & flush_end & above & ~below;
        if (request)           codes[8*k +: 8] <= START_CODE;
        else if (take_raised)  codes[8*k +: 8] <= raised;
        else if (take_lowered) codes[8*k +: 8] <= lowered;
        rail[k] <= (code == 8'd0) || (code == 8'd255);
      end
    end
  end

  // One redundant move of 4 lets the search recover from a wrong early decision
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      move         <= 8'd64;
      fine         <= 1'b0;
      last_step    <= 1'b0;
      code_at_rail <= 1'b0;
    end else begin
      code_at_rail <= |rail;
      if (state[SETTLE]) begin
        fine      <= (step >= 4'(SAR_STEPS));
        last_step <= (step == 4'(LAST_STEP));
        case (step)
          4'd0:    move <= 8'd64;
          4'd1:    move <= 8'd32;
          4'd2:    move <= 8'd16;
          4'd3:    move <= 8'd8;
          4'd4:    move <= 8'd4;
          4'd5:    move <= 8'd4;
          4'd6:    move <= 8'd2;
          default: move <= 8'd1;
        endcase
      end
    end
  end

  // FINAL BIN CHECK
  // A bin is the difference of two cell counts, each already less its target, and
  // settles in the flush and the first cycles of the check. Random
  // hits fill both halves of a step alike, while a hit that drifts slowly against the
  // phases fills them unevenly, so each bin is also compared between the halves. A step
  // that ended on a marker holds whole passages, which makes the halves unequal by
  // design, and has at least half the hits, so its bins take half the tolerance instead.
  logic [3:0] bin_low, bin_not_high, near_low, near_not_high, gap_low, gap_not_high;
  logic [3:0] bin_out;

  for (genvar b = 0; b < 4; b++) begin : check
    logic [BIN_BITS-1:0] following;      // the next cell's count, or none after cell 4
    logic [BIN_BITS-1:0] difference;
    logic [BIN_BITS-1:0] deviation;      // bin less 1/32 of the hits, about BIN_MIDDLE

    if (b == 3) begin : last
      assign following = BIN_BITS'(BIN_OFFSET);
    end else begin : inner
      assign following = cell_count[BIN_BITS*(b + 1) +: BIN_BITS];
    end

    turnip_cal_subtract #(.WIDTH(BIN_BITS)) bin_subtract (
      .clk(clock), .minuend(cell_count[BIN_BITS*b +: BIN_BITS]),
      .subtrahend(following),
      .difference(difference));

    assign deviation = {~difference[BIN_BITS-1], difference[BIN_BITS-2:0]};

    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_MIDDLE - BIN_TOLERANCE)))
      bin_low_compare (.clk(clock), .value(deviation), .less(bin_low[b]));
    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_MIDDLE + BIN_TOLERANCE + 1)))
      bin_high_compare (.clk(clock), .value(deviation), .less(bin_not_high[b]));
    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_MIDDLE - BIN_TOLERANCE / 2)))
      near_low_compare (.clk(clock), .value(deviation), .less(near_low[b]));
    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_MIDDLE + BIN_TOLERANCE / 2 + 1)))
      near_high_compare (.clk(clock), .value(deviation), .less(near_not_high[b]));
    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_OFFSET - GAP_TOLERANCE)))
      gap_low_compare (.clk(clock), .value(gap_count[BIN_BITS*b +: BIN_BITS]), .less(gap_low[b]));
    turnip_cal_less #(.WIDTH(BIN_BITS), .LIMIT(BIN_BITS'(BIN_OFFSET + GAP_TOLERANCE + 1)))
      gap_high_compare (.clk(clock), .value(gap_count[BIN_BITS*b +: BIN_BITS]), .less(gap_not_high[b]));

    always_ff @(posedge clock)
      bin_out[b] <= window_aligned ? near_low[b] | ~near_not_high[b]
                                   : bin_low[b] | ~bin_not_high[b] | gap_low[b] | ~gap_not_high[b];
  end

  // SEQUENCE
  assign window_start  = state[SETTLE] && window_end;
  assign timer_restart = request ||
                         (state[SETTLE] && window_end) ||
                         (state[COUNT] && window_end && !second_half) ||
                         (state[FLUSH] && flush_end && !last_step);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state        <= 5'(1) << IDLE;
      step         <= 4'd0;
      flush_count  <= 4'd0;
      flush_end    <= 1'b0;
      check_index  <= 4'd0;
      counting     <= 1'b0;
      timing       <= 1'b0;
      second_half  <= 1'b0;
      clear_counts <= 1'b0;
      update       <= 1'b0;
      mode_wait    <= 1'b0;
      mode_half    <= 1'b0;
      mode_skip    <= 1'b0;
      bin_bad      <= 1'b0;
      window_aligned  <= 1'b0;
      step_structured <= 1'b0;
      done         <= 1'b0;
      cal_error    <= 1'b0;
    end else begin
      clear_counts <= 1'b0;
      update       <= 1'b0;

      if (request) begin
        state        <= 5'(1) << SETTLE;
        step         <= 4'd0;
        counting     <= 1'b0;
        timing       <= 1'b1;
        clear_counts <= 1'b1;
        {mode_wait, mode_half, mode_skip} <= 3'b100;
        done         <= 1'b0;
        cal_error    <= 1'b0;
      end else begin

        // Bias wait after start, then a short wait after every code change, because
        // the starving mirror's gate takes some periods to follow a new code
        if (state[SETTLE] && window_end) begin
          state       <= 5'(1) << COUNT;
          counting    <= 1'b1;
          second_half <= 1'b0;
          {mode_wait, mode_half, mode_skip} <= 3'b010;
        end

        // A step is unequal in its own right when it saw a marker's long absence or a
        // locked hit and yet did not end on a marker
        if (clear_counts)                step_structured <= 1'b0;
        else if (counting && (absent_full || locked_now)) step_structured <= 1'b1;

        if (state[COUNT] && window_end) begin
          if (!second_half) begin
            second_half <= 1'b1;
          end else begin
            state          <= 5'(1) << FLUSH;
            counting       <= 1'b0;
            timing         <= 1'b0;
            flush_count    <= 4'd0;
            window_aligned <= last_marked;
          end
        end

        // Carries still on their way through the count segments and comparisons
        if (state[FLUSH]) begin
          flush_count <= flush_count + 4'd1;
          flush_end   <= (flush_count == 4'(FLUSH_LAST - 1));
          if (flush_end) begin
            update <= 1'b1;
            if (last_step) begin
              state       <= 5'(1) << CHECK;
              flush_end   <= 1'b0;
              check_index <= 4'd0;
              bin_bad     <= 1'b0;
            end else begin
              state        <= 5'(1) << SETTLE;
              flush_end    <= 1'b0;
              step         <= step + 4'd1;
              timing       <= 1'b1;
              clear_counts <= 1'b1;
              {mode_wait, mode_half, mode_skip} <= 3'b001;
            end
          end
        end

        // Bin differences and comparisons settle in the flush and the first cycles
        // here; the rail flag follows the last update
        if (state[CHECK]) begin
          check_index <= check_index + 4'd1;
          if (check_index == 4'(CHECK_SAMPLE)) bin_bad <= |bin_out;
          if (check_index == 4'(CHECK_LAST)) begin
            state <= 5'(1) << IDLE;
            if (bin_bad || code_at_rail || (step_structured && !window_aligned)) cal_error <= 1'b1;
            else                                                                  done      <= 1'b1;
          end
        end
      end
    end
  end

  // OUTPUTS
  assign code1 = codes[7:0];
  assign code2 = codes[15:8];
  assign code3 = codes[23:16];
  assign code4 = codes[31:24];

endmodule

// The helper modules stay in this file, which the flow reads alone
/* verilator lint_off DECLFILENAME */

// Counter of 4-bit segments joined by registered carries and borrows; up and down in the
// same cycle cancel.
module turnip_cal_counter #(
  parameter int               WIDTH  = 16,
  parameter logic [WIDTH-1:0] PRESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             up,
  input  logic             down,
  output logic [WIDTH-1:0] value
);

  localparam int SEGMENTS = (WIDTH + 3) / 4;

  logic [SEGMENTS-1:0] carry;     // out of each segment, into the next
  logic [SEGMENTS-1:0] borrow;

  for (genvar s = 0; s < SEGMENTS; s++) begin : segment
    localparam int BITS = (WIDTH - 4 * s < 4) ? WIDTH - 4 * s : 4;

    logic [BITS-1:0] bits;
    logic            increment;
    logic            decrement;

    assign increment = (s == 0) ? up & ~down : carry[(s + SEGMENTS - 1) % SEGMENTS];
    assign decrement = (s == 0) ? down & ~up : borrow[(s + SEGMENTS - 1) % SEGMENTS];

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        bits      <= PRESET[4*s +: BITS];
        carry[s]  <= 1'b0;
        borrow[s] <= 1'b0;
      end else if (clear) begin
        bits      <= PRESET[4*s +: BITS];
        carry[s]  <= 1'b0;
        borrow[s] <= 1'b0;
      end else begin
        if (increment)      bits <= bits + 1'b1;
        else if (decrement) bits <= bits - 1'b1;
        carry[s]  <= increment & (&bits);
        borrow[s] <= decrement & ~(|bits);
      end
    end

    assign value[4*s +: BITS] = bits;
  end

endmodule

// Comparison with a constant in two registered stages, 4-bit segments first.
module turnip_cal_less #(
  parameter int               WIDTH = 16,
  parameter logic [WIDTH-1:0] LIMIT = '0
) (
  input  logic             clk,
  input  logic [WIDTH-1:0] value,
  output logic             less
);

  localparam int SEGMENTS = (WIDTH + 3) / 4;

  logic [SEGMENTS:0] less_below;

  for (genvar s = 0; s < SEGMENTS; s++) begin : segment
    localparam int              BITS  = (WIDTH - 4 * s < 4) ? WIDTH - 4 * s : 4;
    localparam logic [BITS-1:0] LOCAL = LIMIT[4*s +: BITS];

    logic segment_less;
    logic segment_equal;

    always_ff @(posedge clk) segment_equal <= value[4*s +: BITS] == LOCAL;

    if (LOCAL == 0) begin : floor
      assign segment_less = 1'b0;
    end else begin : above_floor
      always_ff @(posedge clk) segment_less <= value[4*s +: BITS] < LOCAL;
    end

    assign less_below[s + 1] = segment_less | (segment_equal & less_below[s]);
  end

  assign less_below[0] = 1'b0;

  always_ff @(posedge clk) less <= less_below[SEGMENTS];

endmodule

// Equality with a constant in two registered stages.
module turnip_cal_equal #(
  parameter int               WIDTH = 16,
  parameter logic [WIDTH-1:0] LIMIT = '0
) (
  input  logic             clk,
  input  logic [WIDTH-1:0] value,
  output logic             equal
);

  localparam int SEGMENTS = (WIDTH + 3) / 4;

  logic [SEGMENTS-1:0] segment_equal;

  for (genvar s = 0; s < SEGMENTS; s++) begin : segment
    localparam int BITS = (WIDTH - 4 * s < 4) ? WIDTH - 4 * s : 4;

    always_ff @(posedge clk) segment_equal[s] <= value[4*s +: BITS] == LIMIT[4*s +: BITS];
  end

  always_ff @(posedge clk) equal <= &segment_equal;

endmodule

// Comparison of two values, value at least limit, in two registered stages.
module turnip_cal_at_least #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic [WIDTH-1:0] value,
  input  logic [WIDTH-1:0] limit,
  output logic             at_least
);

  localparam int SEGMENTS = (WIDTH + 3) / 4;

  logic [SEGMENTS-1:0] segment_more, segment_equal;
  logic [SEGMENTS:0]   more_below;

  for (genvar s = 0; s < SEGMENTS; s++) begin : segment
    localparam int BITS = (WIDTH - 4 * s < 4) ? WIDTH - 4 * s : 4;

    always_ff @(posedge clk) begin
      segment_more[s]  <= value[4*s +: BITS] > limit[4*s +: BITS];
      segment_equal[s] <= value[4*s +: BITS] == limit[4*s +: BITS];
    end

    assign more_below[s + 1] = segment_more[s] | (segment_equal[s] & more_below[s]);
  end

  assign more_below[0] = 1'b1;

  always_ff @(posedge clk) at_least <= more_below[SEGMENTS];

endmodule

// Difference of two held values, two bits a cycle; it has settled once the inputs have
// held for a cycle every two bits.
module turnip_cal_subtract #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic [WIDTH-1:0] minuend,
  input  logic [WIDTH-1:0] subtrahend,
  output logic [WIDTH-1:0] difference
);

  localparam int SEGMENTS = (WIDTH + 1) / 2;

  logic [SEGMENTS-1:0] borrow;

  for (genvar s = 0; s < SEGMENTS; s++) begin : segment
    localparam int BITS = (WIDTH - 2 * s < 2) ? WIDTH - 2 * s : 2;

    logic            borrow_in;
    logic [BITS:0]   part;

    assign borrow_in = (s == 0) ? 1'b0 : borrow[(s + SEGMENTS - 1) % SEGMENTS];
    assign part      = {1'b0, minuend[2*s +: BITS]} - {1'b0, subtrahend[2*s +: BITS]} - (BITS+1)'(borrow_in);

    always_ff @(posedge clk) begin
      difference[2*s +: BITS] <= part[BITS-1:0];
      borrow[s]               <= part[BITS];
    end
  end

endmodule

// Equality of two values in two registered stages, 4-bit segments first.
module turnip_cal_same #(
  parameter int WIDTH = 16
) (
  input  logic             clk,
  input  logic [WIDTH-1:0] first,
  input  logic [WIDTH-1:0] second,
  output logic             same
);

  localparam int SEGMENTS = (WIDTH + 3) / 4;

  logic [SEGMENTS-1:0] segment_same;

  for (genvar s = 0; s < SEGMENTS; s++) begin : segment
    localparam int BITS = (WIDTH - 4 * s < 4) ? WIDTH - 4 * s : 4;

    always_ff @(posedge clk) segment_same[s] <= first[4*s +: BITS] == second[4*s +: BITS];
  end

  always_ff @(posedge clk) same <= &segment_same;

endmodule

/* verilator lint_on DECLFILENAME */
