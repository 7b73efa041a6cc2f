// Training sequencer

module hazpod_train #(
  parameter int unsigned PINS         = 18,
  parameter int unsigned ZQ_SETTLE    = 4,     // code flop, zq_cal's flop, two synchroniser flops
  parameter int unsigned ZQ_TIMEOUT   = 512,   // each of pu and pd, a 32-code search takes 160
  parameter int unsigned DLY_SETTLE   = 4,     // delay line plus the gears' three words
  parameter int unsigned DLY_JUMP     = 4,     // the delay line's 32 ns settling after a jump of more than one code
  parameter int unsigned DLY_RESYNC   = 1,     // refills the checker's 15-bit history
  parameter int unsigned DLY_COUNT    = 8,     // 128 bits, every PRBS7 pattern at least once
  parameter int unsigned DLY_TIMEOUT  = 2048,  // a pin's 64 codes take 896
  parameter int unsigned LOCK_WORDS   = 4,     // 64 clean bits before the checker runs free
  parameter int unsigned VOTE         = 4,     // net votes for one step
  parameter int unsigned ADAPT_WORDS  = 160,   // at about one step in two words, reaches either outer level
  parameter int unsigned AVG_WORDS    = 64,    // a power of two, the average is a shift
  parameter int unsigned VTH_TIMEOUT  = 4096,  // a pin's lock and eight levels take about 1800
  parameter int unsigned SLIP_WAIT    = 3,     // a new slip reaches the checker in two words
  parameter int unsigned SLIP_COUNT   = 4,     // two periods of the marked pattern
  parameter int unsigned SLIP_TIMEOUT = 512,   // a pin's 32 slips take 224
  parameter logic [31:0] MARK         = 32'h179F17AF
) (
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        start,
  input  logic [3:0]  step_enable,
  input  logic [6:0]  vth_start,
  input  logic [5:0]  ui_codes,
  output logic        busy,
  output logic [11:0] flags,
  output logic [19:0] train_time,
  output logic [1:0]  dram_pattern,

  // ZQ
  input  logic        zq_cmp,
  input  logic [14:0] zq,
  output logic        zq_write,
  output logic [14:0] zq_value,

  // checker
  output logic [4:0]  pin,
  output logic        check_free,
  input  logic [15:0] check_word,
  input  logic [15:0] track_word,
  input  logic        track_last,
  input  logic        received_last,
  input  logic [5:0]  check_errors,
  input  logic        check_slip_odd,

  // pin registers
  output logic        delay_write,
  output logic [5:0]  delay_value,
  output logic [3:0]  vth_write,
  output logic [6:0]  vth_value,
  output logic        slip_write,
  output logic [4:0]  slip_value,
  output logic        window_write,
  output logic [6:0]  window_value,
  output logic        fail_write
);

  function automatic int unsigned max2(input int unsigned a, input int unsigned b);
    return a > b ? a : b;
  endfunction

  localparam int unsigned COUNT_MAX = max2(max2(max2(ZQ_SETTLE, DLY_SETTLE + DLY_JUMP), max2(DLY_RESYNC, DLY_COUNT)),
                                           max2(max2(LOCK_WORDS, ADAPT_WORDS + AVG_WORDS),
                                                max2(SLIP_WAIT, SLIP_COUNT)));
  localparam int unsigned TIMEOUT_MAX   = max2(max2(ZQ_TIMEOUT, DLY_TIMEOUT), max2(VTH_TIMEOUT, SLIP_TIMEOUT));
  localparam int unsigned COUNT_WIDTH   = $clog2(COUNT_MAX + 1);
  localparam int unsigned TIMEOUT_WIDTH = $clog2(max2(TIMEOUT_MAX, 2));  // counts 0 to TIMEOUT_MAX - 1
  localparam int unsigned AVG_SHIFT     = $clog2(AVG_WORDS);
  localparam int unsigned SUM_WIDTH     = 7 + AVG_SHIFT;
  localparam int unsigned VOTE_WIDTH    = $clog2(VOTE) + 1;           // holds -(VOTE - 1) to VOTE - 1
  localparam int unsigned STEP_MAX      = 1 + 7 / VOTE;               // steps from a word's eight votes
  localparam int unsigned STEP_WIDTH    = $clog2(STEP_MAX + 1) + 1;

  if (AVG_WORDS != 1 << AVG_SHIFT) begin : g_avg_words_check
    $error("AVG_WORDS must be a power of two");
  end

  localparam logic [1:0] STEP_ZQ    = 2'd0;
  localparam logic [1:0] STEP_DELAY = 2'd1;
  localparam logic [1:0] STEP_VTH   = 2'd2;
  localparam logic [1:0] STEP_SLIP  = 2'd3;

  localparam logic [5:0] CODE_START  = 6'd32;
  localparam logic [5:0] SR_FAST_PD  = 6'd46;  // pd codes at or above pick sr_code 2
  localparam logic [5:0] SR_MID_PD   = 6'd30;  // and at or above this one, 1
  localparam logic [6:0] VTH_TOP     = 7'd127;
  localparam logic [4:0] SLIP_START  = 5'd16;

  typedef enum logic [4:0] {
    Idle,
    StepBegin,
    ZqBegin,
    ZqWait,
    DelayBegin,
    DelaySet,
    DelaySettle,
    DelayResync,
    DelayCount,
    DelayEnd,
    VthBegin,
    VthLock,
    VthLevel,
    VthTrack,
    SlipBegin,
    SlipSet,
    SlipWait,
    SlipCompare,
    Finish
  } state_e;

  state_e                  state_q, state_d;
  logic [1:0]              step_q, step_d;
  logic [4:0]              pin_q, pin_d;
  logic [COUNT_WIDTH-1:0]  count_q, count_d;
  logic [TIMEOUT_WIDTH-1:0] timeout_q, timeout_d;
  logic [19:0]             time_q, time_d;  // the sum of every time-out is about 121,000 words
  logic [11:0]             flags_q, flags_d;
  logic [5:0]              code_q, code_d;

  // ZQ search
  logic                    zq_pd_q, zq_pd_d;
  logic                    first_q, first_d;
  logic                    decided_q, decided_d;

  // delay window
  logic                    jump_q, jump_d;
  logic                    error_seen_q, error_seen_d;
  logic [5:0]              run_start_q, run_start_d;
  logic [6:0]              run_length_q, run_length_d;
  logic [5:0]              best_start_q, best_start_d;
  logic [6:0]              best_length_q, best_length_d;
  logic [5:0]              low_length_q, low_length_d;

  // threshold tracking
  logic [1:0]              path_q, path_d;
  logic                    upper_q, upper_d;
  logic [6:0]              tracked_q, tracked_d;
  logic [VOTE_WIDTH-1:0]   vote_q, vote_d;
  logic [SUM_WIDTH-1:0]    sum_q, sum_d;
  logic [6:0]              upper_level_q, upper_level_d;

  // bit slip
  logic                    parity_q;
  logic [1:0]              half_q, half_d;

  assign busy         = state_q != Idle;
  assign flags        = flags_q;
  assign train_time   = time_q;
  assign pin          = pin_q;
  assign check_free   = state_q == VthLevel || state_q == VthTrack;

  // pick the DRAM pattern
  always_comb begin
    unique case (state_q)
      DelayBegin, DelaySet, DelaySettle, DelayResync, DelayCount, DelayEnd,
      VthBegin, VthLock, VthLevel, VthTrack:           dram_pattern = 2'd1;
      SlipBegin, SlipSet, SlipWait, SlipCompare:       dram_pattern = 2'd2;
      default:                                         dram_pattern = 2'd0;
    endcase
  end

  // time the running pin or ZQ half
  logic [TIMEOUT_WIDTH-1:0] timeout_last;
  logic                     timed_out;
  logic                     counting_timeout;

  always_comb begin
    unique case (step_q)
      STEP_ZQ:    timeout_last = TIMEOUT_WIDTH'(ZQ_TIMEOUT - 1);
      STEP_DELAY: timeout_last = TIMEOUT_WIDTH'(DLY_TIMEOUT - 1);
      STEP_VTH:   timeout_last = TIMEOUT_WIDTH'(VTH_TIMEOUT - 1);
      default:    timeout_last = TIMEOUT_WIDTH'(SLIP_TIMEOUT - 1);
    endcase
  end

  always_comb begin
    unique case (state_q)
      Idle, StepBegin, Finish, ZqBegin, DelayBegin, VthBegin, SlipBegin: counting_timeout = 1'b0;
      default:                                                           counting_timeout = 1'b1;
    endcase
  end

  assign timed_out        = counting_timeout && timeout_q == timeout_last;

  // decide the ZQ search
  logic       zq_up;
  logic [5:0] zq_step;
  logic [5:0] zq_result;
  logic [1:0] sr_result;

  assign zq_up     = zq_pd_q ? zq_cmp : !zq_cmp;
  assign zq_step   = zq_up ? code_q + 6'd1 : code_q - 6'd1;

  // When the decision turns, zq_up equals first for pu and differs from it for pd, so the result
  // (pu + first, pd - first) is zq_step when first is set and the code itself otherwise.
  assign zq_result = first_q ? zq_step : code_q;
  assign sr_result = zq_result >= SR_FAST_PD ? 2'd2 : zq_result >= SR_MID_PD ? 2'd1 : 2'd0;

  // extend the window with this code
  logic       code_pass;
  logic [6:0] run_length_next;
  logic [5:0] run_start_next;

  assign code_pass       = !error_seen_q && check_errors == '0;
  assign run_length_next = code_pass ? run_length_q + 7'd1 : '0;
  assign run_start_next  = run_length_q == '0 ? code_q : run_start_q;

  // Where both ends of the sweep cut the windows, the failing gap between them is whole, and the eye's
  // centre lies half a UI from the gap's middle. The run still open at code 63 is the upper cut window.
  logic [6:0]  high_length;
  logic [6:0]  gap_length;
  logic [7:0]  gap_twice;
  logic [8:0]  up_code;
  logic [8:0]  down_code;
  logic        up_ok;
  logic        down_ok;
  logic        take_up;
  logic        whole;
  logic        narrow;
  logic        window_ok;
  logic [5:0]  window_code;
  logic [6:0]  window_found;

  assign high_length = run_length_q;
  assign gap_length  = 7'd64 - 7'(low_length_q) - high_length;
  assign gap_twice   = 8'd63 + 8'(low_length_q) - 8'(high_length);
  assign up_code     = (9'(gap_twice) + 9'(ui_codes) + 9'd1) >> 1;
  assign down_code   = (9'(gap_twice) - 9'(ui_codes) + 9'd1) >> 1;
  assign up_ok       = up_code <= 9'd63 && up_code >= 9'd64 - 9'(high_length);
  assign down_ok     = gap_twice >= 8'(ui_codes) && down_code < 9'(low_length_q);
  assign take_up     = up_ok && (!down_ok || high_length >= 7'(low_length_q));
  assign whole       = best_length_q != '0;

  // A window under a quarter UI fails.
  always_comb begin
    if (whole) begin
      narrow       = {best_length_q, 2'b00} < 9'(ui_codes);
      window_ok    = !narrow;
      window_code  = best_start_q + 6'((best_length_q - 7'd1) >> 1);
      window_found = best_length_q;
    end else begin
      narrow       = gap_length >= 7'(ui_codes) || {7'(ui_codes) - gap_length, 2'b00} < 9'(ui_codes);
      window_ok    = low_length_q != '0 && high_length != '0 && (up_ok || down_ok) && !narrow;
      window_code  = take_up ? up_code[5:0] : down_code[5:0];
      window_found = take_up || !down_ok ? high_length : 7'(low_length_q);
    end
  end

  // count one word's votes on the tracking path
  localparam logic [VOTE_WIDTH-1:0] VOTE_TOP    = VOTE_WIDTH'(VOTE - 1);
  localparam logic [VOTE_WIDTH-1:0] VOTE_BOTTOM = VOTE_WIDTH'(1 - int'(VOTE));

  logic [16:0]           expected_bits;
  logic [16:0]           received_bits;
  logic                  odd_positions;
  logic [VOTE_WIDTH-1:0] vote_next;
  logic [STEP_WIDTH-1:0] steps;
  logic [6:0]            tracked_next;
  logic                  tracked_at_stop;
  logic [SUM_WIDTH-1:0]  level_sum;
  logic [6:0]            level_average;
  logic [6:0]            threshold;

  assign expected_bits = {track_word, track_last};
  assign received_bits = {check_word, received_last};
  assign odd_positions = !path_q[1] ^ check_slip_odd;

  // A vote that would reach VOTE steps the code and clears the votes, so the votes never hold VOTE
  // itself. Returns the steps and the votes left after four bit pairs.
  function automatic logic [STEP_WIDTH+VOTE_WIDTH-1:0] count_votes(input logic [VOTE_WIDTH-1:0] initial_vote,
                                                                   input logic [3:0] up,
                                                                   input logic [3:0] down);
    logic [VOTE_WIDTH-1:0] vote;
    logic [STEP_WIDTH-1:0] step;
    vote = initial_vote;
    step = '0;
    for (int k = 0; k < 4; k++) begin
      if (up[k]) begin
        if (vote == VOTE_TOP) begin
          step = step + 1'b1;
          vote = '0;
        end else begin
          vote = vote + 1'b1;
        end
      end else if (down[k]) begin
        if (vote == VOTE_BOTTOM) begin
          step = step - 1'b1;
          vote = '0;
        end else begin
          vote = vote - 1'b1;
        end
      end
    end
    return {step, vote};
  endfunction

  // Count the votes at both bit positions and let odd_positions pick one count at the end, because
  // the selected pin's slip reaches it late. Each half of the word is counted from every count it
  // can start at, and the halves are picked by vote_q and by the first half's result, because the
  // serial count of the eight bit pairs was over a nanosecond too slow at the slow corner. The
  // counts are registered and used a word later, because the count, the picks and the code
  // register's write still missed the slow corner's word period together.
  localparam int unsigned COUNTS = 2 * VOTE - 1;

  logic [1:0][VOTE_WIDTH-1:0] position_votes;
  logic [1:0][STEP_WIDTH-1:0] position_steps;

  for (genvar o = 0; o < 2; o++) begin : g_position
    logic [7:0]                                   chosen;
    logic [7:0]                                   vote_up;
    logic [7:0]                                   vote_down;
    logic [COUNTS-1:0][STEP_WIDTH+VOTE_WIDTH-1:0] first_counts_q;
    logic [COUNTS-1:0][STEP_WIDTH+VOTE_WIDTH-1:0] second_counts_q;
    logic [STEP_WIDTH+VOTE_WIDTH-1:0]             first_count;
    logic [STEP_WIDTH+VOTE_WIDTH-1:0]             second_count;

    // Bit u of the word is bit u + 1 here, so its previous bit is bit u. No votes are taken
    // outside the tracking state.
    for (genvar k = 0; k < 8; k++) begin : g_pair
      assign chosen[k]    = state_q == VthTrack
                            && expected_bits[2 * k + o] == !path_q[0]
                            && received_bits[2 * k + o] == expected_bits[2 * k + o]
                            && expected_bits[2 * k + o + 1] == upper_q;
      assign vote_up[k]   = chosen[k] && received_bits[2 * k + o + 1];
      assign vote_down[k] = chosen[k] && !received_bits[2 * k + o + 1];
    end

    for (genvar c = 0; c < COUNTS; c++) begin : g_count
      localparam logic [VOTE_WIDTH-1:0] START = VOTE_BOTTOM + VOTE_WIDTH'(c);

      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          first_counts_q[c]  <= {STEP_WIDTH'(0), START};
          second_counts_q[c] <= {STEP_WIDTH'(0), START};
        end else begin
          first_counts_q[c]  <= count_votes(START, vote_up[3:0], vote_down[3:0]);
          second_counts_q[c] <= count_votes(START, vote_up[7:4], vote_down[7:4]);
        end
      end
    end

    assign first_count       = first_counts_q[vote_q - VOTE_BOTTOM];
    assign second_count      = second_counts_q[first_count[VOTE_WIDTH-1:0] - VOTE_BOTTOM];
    assign position_votes[o] = second_count[VOTE_WIDTH-1:0];
    assign position_steps[o] = first_count[STEP_WIDTH+VOTE_WIDTH-1:VOTE_WIDTH]
                               + second_count[STEP_WIDTH+VOTE_WIDTH-1:VOTE_WIDTH];
  end

  assign vote_next = position_votes[odd_positions];
  assign steps     = position_steps[odd_positions];

  // Hold the code inside the DAC's range, for every step count ahead of the count itself.
  logic [2*STEP_MAX:0][6:0] tracked_steps;

  for (genvar s = 0; s <= 2 * STEP_MAX; s++) begin : g_step
    localparam int STEP = s - int'(STEP_MAX);

    logic [7:0] raw;

    assign raw              = {1'b0, tracked_q} + 8'(STEP);
    assign tracked_steps[s] = raw[7] ? (STEP < 0 ? 7'd0 : VTH_TOP) : raw[6:0];
  end

  assign tracked_next    = tracked_steps[steps + STEP_WIDTH'(STEP_MAX)];
  assign tracked_at_stop = tracked_next == '0 || tracked_next == VTH_TOP;
  assign level_sum       = sum_q + SUM_WIDTH'(tracked_q);
  assign level_average   = 7'(level_sum >> AVG_SHIFT);
  assign threshold       = 7'(({1'b0, upper_level_q} + {1'b0, level_average} + 8'd1) >> 1);

  // rotate the marked pattern to the pin's wire
  logic [63:0] mark_pair;
  logic [3:0]  wire_index;
  logic [31:0] mark_pattern;
  logic        pin_byte;
  logic        reference;
  logic        reference_match;
  logic [15:0] mark_word;
  logic [4:0]  slip_last;

  assign mark_pair       = {MARK, MARK};
  assign wire_index      = pin_q >= 5'd16 ? 4'd8 : {1'b0, pin_q[2:0]};
  assign mark_pattern    = mark_pair[{2'b0, wire_index} +: 32];
  assign pin_byte        = pin_q >= 5'd16 ? pin_q[0] : pin_q[3];
  assign reference       = pin_q < 5'd16 && pin_q[2:0] == '0;
  assign reference_match = check_word == mark_pattern[15:0] || check_word == mark_pattern[31:16];
  assign mark_word       = parity_q == half_q[pin_byte] ? mark_pattern[15:0] : mark_pattern[31:16];

  // The byte's first wire searches slips 8 to 23 and the others every slip, so each wire may lie
  // 8 UI before or 7 UI after it.
  assign slip_last       = reference ? 5'd23 : 5'd31;

  // step through the training
  always_comb begin
    state_d       = state_q;
    step_d        = step_q;
    pin_d         = pin_q;
    count_d       = count_q;
    timeout_d     = timeout_q + 1'b1;
    time_d        = time_q + 20'(busy);
    flags_d       = flags_q;
    code_d        = code_q;
    zq_pd_d       = zq_pd_q;
    first_d       = first_q;
    decided_d     = decided_q;
    jump_d        = jump_q;
    error_seen_d  = error_seen_q;
    run_start_d   = run_start_q;
    run_length_d  = run_length_q;
    best_start_d  = best_start_q;
    best_length_d = best_length_q;
    low_length_d  = low_length_q;
    half_d        = half_q;
    path_d        = path_q;
    upper_d       = upper_q;
    tracked_d     = tracked_q;
    vote_d        = vote_q;
    sum_d         = sum_q;
    upper_level_d = upper_level_q;

    zq_write      = 1'b0;
    zq_value      = zq;
    delay_write   = 1'b0;
    delay_value   = code_q;
    vth_write     = '0;
    vth_value     = tracked_next;
    slip_write    = 1'b0;
    slip_value    = code_q[4:0];
    window_write  = 1'b0;
    window_value  = window_found;
    fail_write    = 1'b0;

    if (timed_out) begin
      flags_d[3 * step_q + 2] = 1'b1;
      fail_write = step_q != STEP_ZQ;
      state_d    = Finish;
    end else begin
      unique case (state_q)
        Idle: begin
          if (start) begin
            flags_d = '0;
            time_d  = '0;
            step_d  = STEP_ZQ;
            state_d = StepBegin;
          end
        end

        // skip the disabled steps
        StepBegin: begin
          pin_d     = '0;
          zq_pd_d   = 1'b0;
          timeout_d = '0;
          if (step_enable[step_q]) begin
            unique case (step_q)
              STEP_ZQ:    state_d = ZqBegin;
              STEP_DELAY: state_d = DelayBegin;
              STEP_VTH:   state_d = VthBegin;
              default:    state_d = SlipBegin;
            endcase
          end else if (step_q == STEP_SLIP) begin
            state_d = Finish;
          end else begin
            step_d = step_q + 2'd1;
          end
        end

        // start the pu or pd search at mid-range
        ZqBegin: begin
          timeout_d = '0;
          code_d    = CODE_START;
          decided_d = 1'b0;
          count_d   = '0;
          zq_write  = 1'b1;
          zq_value  = zq_pd_q ? {1'b1, zq[13:12], CODE_START, zq[5:0]} : {1'b0, zq[13:6], CODE_START};
          state_d   = ZqWait;
        end

        ZqWait: begin
          count_d = count_q + 1'b1;
          if (count_q == COUNT_WIDTH'(ZQ_SETTLE - 1)) begin
            count_d = '0;
            if (decided_q && zq_cmp != first_q) begin
              zq_write = 1'b1;
              if (zq_result == '0 || zq_result == 6'd63) begin
                zq_write = 1'b0;
                flags_d[3 * STEP_ZQ + 1] = 1'b1;
                state_d  = Finish;
              end else if (!zq_pd_q) begin
                zq_value = {zq[14:6], zq_result};
                zq_pd_d  = 1'b1;
                state_d  = ZqBegin;
              end else begin
                // put the comparator back on the pad
                zq_value = {1'b0, sr_result, zq_result, zq[5:0]};
                flags_d[3 * STEP_ZQ] = 1'b1;
                step_d   = STEP_DELAY;
                state_d  = StepBegin;
              end
            end else begin
              first_d   = decided_q ? first_q : zq_cmp;
              decided_d = 1'b1;
              // A comparator that never turns, as with no reference resistor, holds the code at its
              // end stop until the time-out.
              if (zq_up ? code_q != 6'd63 : code_q != '0) begin
                code_d   = zq_step;
                zq_write = 1'b1;
                zq_value = zq_pd_q ? {zq[14:12], code_d, zq[5:0]} : {zq[14:6], code_d};
              end
            end
          end
        end

        // set the thresholds to VTH_START and start the sweep
        DelayBegin: begin
          timeout_d     = '0;
          vth_write     = '1;
          vth_value     = vth_start;
          code_d        = '0;
          jump_d        = 1'b1;
          run_start_d   = '0;
          run_length_d  = '0;
          best_start_d  = '0;
          best_length_d = '0;
          low_length_d  = '0;
          state_d       = DelaySet;
        end

        DelaySet: begin
          delay_write = 1'b1;
          count_d     = '0;
          state_d     = DelaySettle;
        end

        // Code 0 follows a jump from the pin's last code, so it waits out the delay line's settling too.
        DelaySettle: begin
          count_d = count_q + 1'b1;
          if (count_q == (jump_q ? COUNT_WIDTH'(DLY_SETTLE + DLY_JUMP - 1) : COUNT_WIDTH'(DLY_SETTLE - 1))) begin
            count_d = '0;
            jump_d  = 1'b0;
            state_d = DelayResync;
          end
        end

        DelayResync: begin
          count_d = count_q + 1'b1;
          if (count_q == COUNT_WIDTH'(DLY_RESYNC - 1)) begin
            count_d      = '0;
            error_seen_d = 1'b0;
            state_d      = DelayCount;
          end
        end

        DelayCount: begin
          count_d      = count_q + 1'b1;
          error_seen_d = !code_pass;
          if (count_q == COUNT_WIDTH'(DLY_COUNT - 1)) begin
            run_length_d = run_length_next;
            run_start_d  = run_start_next;

            // close a run, keeping the first of two equal whole windows
            if (!code_pass && run_length_q != '0) begin
              if (run_start_q == '0) begin
                low_length_d = 6'(run_length_q);
              end else if (run_length_q > best_length_q) begin
                best_length_d = run_length_q;
                best_start_d  = run_start_q;
              end
            end
            code_d  = code_q + 6'd1;
            if (code_q == 6'd63) state_d = DelayEnd;
            else                 state_d = DelaySet;
          end
        end

        // A pin with no usable window fails and keeps the reset code.
        DelayEnd: begin
          window_write = 1'b1;
          delay_write  = 1'b1;
          if (!window_ok) begin
            delay_value = CODE_START;
            fail_write  = 1'b1;
            flags_d[3 * STEP_DELAY + 1] = 1'b1;
            state_d     = Finish;
          end else begin
            delay_value = window_code;
            if (pin_q == 5'(PINS - 1)) begin
              flags_d[3 * STEP_DELAY] = 1'b1;
              step_d  = STEP_VTH;
              state_d = StepBegin;
            end else begin
              pin_d   = pin_q + 5'd1;
              state_d = DelayBegin;
            end
          end
        end

        VthBegin: begin
          timeout_d = '0;
          count_d   = '0;
          path_d    = '0;
          upper_d   = 1'b1;
          state_d   = VthLock;
        end

        // lock, then run free from the lock's history
        VthLock: begin
          if (check_errors != '0) begin
            count_d = '0;
          end else if (count_q == COUNT_WIDTH'(LOCK_WORDS - 1)) begin
            count_d = '0;
            state_d = VthLevel;
          end else begin
            count_d = count_q + 1'b1;
          end
        end

        VthLevel: begin
          tracked_d = vth_start;
          vote_d    = '0;
          sum_d     = SUM_WIDTH'(AVG_WORDS / 2);  // half a step, so the shift rounds
          count_d   = '0;
          vth_write[path_q] = 1'b1;
          vth_value = vth_start;
          state_d   = VthTrack;
        end

        VthTrack: begin
          count_d   = count_q + 1'b1;
          tracked_d = tracked_next;
          vote_d    = vote_next;
          vth_write[path_q] = 1'b1;
          if (count_q >= COUNT_WIDTH'(ADAPT_WORDS)) sum_d = level_sum;
          if (tracked_at_stop) begin
            fail_write = 1'b1;
            flags_d[3 * STEP_VTH + 1] = 1'b1;
            state_d    = Finish;
          end else if (count_q == COUNT_WIDTH'(ADAPT_WORDS + AVG_WORDS - 1)) begin
            if (upper_q) begin
              upper_level_d = level_average;
              upper_d       = 1'b0;
              state_d       = VthLevel;
            end else begin
              vth_value = threshold;
              upper_d   = 1'b1;
              path_d    = path_q + 2'd1;
              state_d   = VthLevel;
              if (path_q == 2'd3) begin
                if (pin_q == 5'(PINS - 1)) begin
                  flags_d[3 * STEP_VTH] = 1'b1;
                  step_d  = STEP_SLIP;
                  state_d = StepBegin;
                end else begin
                  pin_d   = pin_q + 5'd1;
                  state_d = VthBegin;
                end
              end
            end
          end
        end

        SlipBegin: begin
          timeout_d = '0;
          code_d    = reference ? 6'd8 : 6'd0;
          state_d   = SlipSet;
        end

        SlipSet: begin
          slip_write = 1'b1;
          count_d    = '0;
          state_d    = SlipWait;
        end

        SlipWait: begin
          count_d = count_q + 1'b1;
          if (count_q == COUNT_WIDTH'(SLIP_WAIT - 1)) begin
            count_d = '0;
            state_d = SlipCompare;
          end
        end

        // A pin that matches at no slip fails and keeps the reset slip.
        SlipCompare: begin
          count_d = count_q + 1'b1;
          if (reference && count_q == '0 && reference_match) begin
            // the byte's first wire sets the word parity of the pattern's first half
            half_d[pin_byte] = check_word == mark_pattern[15:0] ? parity_q : !parity_q;
          end else if (check_word != mark_word) begin
            if (code_q[4:0] == slip_last) begin
              slip_write = 1'b1;
              slip_value = SLIP_START;
              fail_write = 1'b1;
              flags_d[3 * STEP_SLIP + 1] = 1'b1;
              state_d    = Finish;
            end else begin
              code_d  = code_q + 6'd1;
              state_d = SlipSet;
            end
          end else if (count_q == COUNT_WIDTH'(SLIP_COUNT - 1)) begin
            if (pin_q == 5'(PINS - 1)) begin
              flags_d[3 * STEP_SLIP] = 1'b1;
              state_d = Finish;
            end else begin
              pin_d   = pin_q + 5'd1;
              state_d = SlipBegin;
            end
          end
        end

        Finish: state_d = Idle;

        default: state_d = Idle;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= Idle;
      step_q        <= STEP_ZQ;
      pin_q         <= '0;
      count_q       <= '0;
      timeout_q     <= '0;
      time_q        <= '0;
      flags_q       <= '0;
      code_q        <= '0;
      zq_pd_q       <= 1'b0;
      first_q       <= 1'b0;
      decided_q     <= 1'b0;
      jump_q        <= 1'b0;
      error_seen_q  <= 1'b0;
      run_start_q   <= '0;
      run_length_q  <= '0;
      best_start_q  <= '0;
      best_length_q <= '0;
      low_length_q  <= '0;
      parity_q      <= 1'b0;
      half_q        <= '0;
      path_q        <= '0;
      upper_q       <= 1'b0;
      tracked_q     <= '0;
      vote_q        <= '0;
      sum_q         <= '0;
      upper_level_q <= '0;
    end else begin
      state_q       <= state_d;
      step_q        <= step_d;
      pin_q         <= pin_d;
      count_q       <= count_d;
      timeout_q     <= timeout_d;
      time_q        <= time_d;
      flags_q       <= flags_d;
      code_q        <= code_d;
      zq_pd_q       <= zq_pd_d;
      first_q       <= first_d;
      decided_q     <= decided_d;
      jump_q        <= jump_d;
      error_seen_q  <= error_seen_d;
      run_start_q   <= run_start_d;
      run_length_q  <= run_length_d;
      best_start_q  <= best_start_d;
      best_length_q <= best_length_d;
      low_length_q  <= low_length_d;
      parity_q      <= !parity_q;
      half_q        <= half_d;
      path_q        <= path_d;
      upper_q       <= upper_d;
      tracked_q     <= tracked_d;
      vote_q        <= vote_d;
      sum_q         <= sum_d;
      upper_level_q <= upper_level_d;
    end
  end

endmodule
