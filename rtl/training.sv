// Band search, frequency lock and hand-over to phase lock, with time-outs and the lock and failure flags.
module training #(
  parameter int BAND_WIDTH    = 4,
  parameter int START_BAND    = 8,     // reset value of the start band register
  parameter int WINDOW        = 320,   // ck_div4 cycles, 2.048 us at 156.25 MHz
  parameter int IDLE_LIMIT    = 64,    // transitions a window in D0 and in D180
  parameter int JUMP_LIMIT    = 64,    // opposite-state jumps a window
  parameter int NOISE_LIMIT   = 320,   // jumps a window that mean no data once past the band search
  parameter int MIN_VOTES     = 16,
  parameter int BAND_WINDOWS  = 1 << BAND_WIDTH,   // room to cross every band once
  parameter int FREQ_WINDOWS  = 24,
  parameter int PHASE_WINDOWS = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  restart,
  input  logic [BAND_WIDTH-1:0] start_band,
  input  logic [5:0]            start_fine,
  input  logic [BAND_WIDTH-1:0] band_min,
  input  logic [BAND_WIDTH-1:0] band_max,
  input  logic [7:0]            net_limit,
  input  logic                  kp_enable,
  input  logic                  net_negative,  // sign of the net count, 14 cycles after the other counts
  input  logic [11:0]           net_magnitude, // |net count|, with its sign
  input  logic [11:0]           jump_count,
  input  logic [11:0]           d0_count,
  input  logic [11:0]           d180_count,
  input  logic [11:0]           d0_d180_count,
  input  logic [11:0]           d180_d0_count,
  input  logic                  early,
  input  logic                  late,
  input  logic                  rail_high,
  input  logic                  rail_low,
  input  logic                  freq_done,     // the rails of the last frequency update are valid
  output logic                  clear,         // restart the window counters
  output logic                  window_end,
  output logic [BAND_WIDTH-1:0] band,
  output logic                  load,
  output logic                  load_integrator, // load, from a flop without reset for its fanout
  output logic [5:0]            load_fine,
  output logic                  freq_update,
  output logic                  phase_enable,
  output logic                  prop_enable,
  output logic                  lock,
  output logic                  fail,
  output logic [2:0]            step,
  output logic [2:0]            fail_cause,
  output logic [15:0]           early_count,   // last window
  output logic [15:0]           late_count     // last window
);

  localparam logic [2:0] START  = 3'd0;
  localparam logic [2:0] BAND   = 3'd1;
  localparam logic [2:0] FREQ   = 3'd2;
  localparam logic [2:0] PHASE  = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] FAILED = 3'd5;

  localparam logic [2:0] CAUSE_NONE  = 3'd0;
  localparam logic [2:0] CAUSE_IDLE  = 3'd1;
  localparam logic [2:0] CAUSE_BAND  = 3'd2;
  localparam logic [2:0] CAUSE_FREQ  = 3'd3;
  localparam logic [2:0] CAUSE_PHASE = 3'd4;
  localparam logic [2:0] CAUSE_NOISE = 3'd5;

  localparam logic [5:0] MID_FINE = 6'd32;

  localparam int VOTE_WIDTH = 12;              // vote sums, and five times a sum less three times the other
  localparam int RESOLVE    = 12;              // cycles for a carry-save sum to settle
  localparam int JUDGED     = 38;              // cycles from window_end to window_done

  logic [4:0]            timer_low;
  logic [3:0]            timer_high;
  logic                  timer_wrap;          // timer_low reads 31
  logic [5:0]            window_age;          // cycles since window_end
  logic                  early_vote;          // early and late a cycle late, with a reset so that
  logic                  late_vote;           // they stay flops of their own
  logic [VOTE_WIDTH-1:0] late_margin_step;    // what the votes add to the margins, a cycle late
  logic [VOTE_WIDTH-1:0] early_margin_step;
  logic                  sums_empty;          // a clear or window_end a cycle late, for the vote sums
  logic                  votes_last;          // window_end a cycle late, not cleared
  logic                  margins_empty;       // window_end a cycle late, unless cleared
  logic                  margins_last;        // window_end a cycle late, without reset
  logic                  window_done;         // the decision on the last window is ready
  logic                  store;               // window_done with plan_store, for the fanout
  logic                  deciding;            // window_done, without reset, for the fanout
  logic [4:0]            step_windows;
  logic [1:0]            calm_windows;

  logic [1:0][VOTE_WIDTH-1:0] early_sum;       // carry-save: sum bits, then carry bits
  logic [1:0][VOTE_WIDTH-1:0] late_sum;
  logic [1:0][VOTE_WIDTH-1:0] late_margin_sum; // 5 late - 3 early
  logic [1:0][VOTE_WIDTH-1:0] early_margin_sum;
  logic [1:0][VOTE_WIDTH-1:0] vote_sum;
  logic [1:0][VOTE_WIDTH-1:0] early_total;
  logic [1:0][VOTE_WIDTH-1:0] late_total;
  logic [1:0][VOTE_WIDTH-1:0] late_margin_total;
  logic [1:0][VOTE_WIDTH-1:0] early_margin_total;
  logic [1:0][VOTE_WIDTH-1:0] vote_total;
  logic [1:0][VOTE_WIDTH-1:0] early_settling;
  logic [1:0][VOTE_WIDTH-1:0] late_settling;
  logic [1:0][VOTE_WIDTH-1:0] late_margin_settling;
  logic [1:0][VOTE_WIDTH-1:0] early_margin_settling;
  logic [1:0][VOTE_WIDTH-1:0] vote_settling;
  logic [RESOLVE-1:0]    vote_stage;          // votes_last, delayed by one more cycle a bit
  logic [VOTE_WIDTH-1:0] early_window;
  logic [VOTE_WIDTH-1:0] late_window;
  logic                  balanced_votes;      // both margins at least zero and 16 votes or more

  logic                  previous_valid;
  logic [BAND_WIDTH-1:0] previous_band;
  logic                  previous_negative;
  logic [11:0]           previous_magnitude;

  logic [7:0]            limit_q;
  logic [10:0]           near_chunks;         // chunks of |net| against net_limit
  logic [10:0]           closer_chunks;       // and of the last band's |net| against this one's
  logic                  few_jumps;
  logic [3:0]            sparse;              // each transition count under IDLE_LIMIT
  logic                  up;
  logic                  idle;
  logic                  noise;
  logic                  harmonic;
  logic                  near;                // |net| inside net_limit
  logic                  calm;                // near and few jumps
  logic                  balanced;
  logic                  balanced_clean;      // balanced without a harmonic
  logic                  closer_before;       // the last band sat nearer the rate than this one
  logic [4:0]            windows_next;
  logic                  band_out_of_time;    // the next window would reach BAND_WINDOWS
  logic                  freq_out_of_time;
  logic                  phase_out_of_time;
  logic [BAND_WIDTH-1:0] band_above;
  logic [BAND_WIDTH-1:0] band_below;
  logic                  below_max;
  logic                  above_min;
  logic [BAND_WIDTH-1:0] band_target;         // band that goes with the next fine-code load

  logic [11:0]           magnitude;           // net_magnitude, copied for its fanout
  logic                  crossed;             // the net count changed sign since the last band
  logic                  good;                // a calm, balanced window without a harmonic
  logic                  ready;               // the window that ends the step
  logic                  late_time;           // the step's time-out is reached
  logic                  quiet;               // neither idle nor noise
  logic                  rise;                // a band up is wanted and allowed
  logic                  fall;
  logic                  go_fail;             // the outcome of the last window
  logic [2:0]            go_cause;
  logic                  go_freq;
  logic                  go_phase;
  logic                  go_locked;
  logic                  go_back;             // back to the last band
  logic                  go_above;
  logic                  go_below;
  logic                  stay;                // no change of step, calm windows counted
  logic                  counted;             // a step whose windows are counted
  logic                  calm_rise;
  logic [1:0]            calm_more;
  logic [BAND_WIDTH-1:0] start_band_q;
  logic                  kp_q;
  logic [BAND_WIDTH-1:0] band_min_q;
  logic [BAND_WIDTH-1:0] band_max_q;
  logic [5:0]            start_fine_q;
  logic [5:0]            start_order;         // upper and lower bits of start_band against band_max and band_min
  logic [BAND_WIDTH-1:0] start_band_r;        // start_band_q beside start_order
  logic [BAND_WIDTH-1:0] start_target;        // start_band within band_min and band_max
  logic [BAND_WIDTH-1:0] band_seen;           // band, copied for its fanout
  logic [5:0]            band_order;          // upper and lower bits of band_seen against band_max and band_min
  logic [BAND_WIDTH-1:0] rail_target;         // the band a rail moves to
  logic                  rail_rise;           // the frequency update railed and the band may move
  logic                  rail_fall;

  logic                  starting;            // step is START
  logic                  window_clear;        // restart the window timer and the vote sums
  logic                  restarted;           // starting, without reset
  logic                  in_band;             // step, decoded
  logic                  in_freq;
  logic                  in_phase;
  logic                  in_locked;

  logic [2:0]            plan_step;           // the decision at the next window_done
  logic [2:0]            plan_cause;
  logic [BAND_WIDTH-1:0] plan_band;
  logic [4:0]            plan_windows;
  logic [1:0]            plan_calm;
  logic                  plan_store;          // keep this band and its count as the previous ones
  logic                  plan_update;

  function automatic logic [VOTE_WIDTH*2-1:0] carry_save(input logic [VOTE_WIDTH-1:0] sum,
                                                         input logic [VOTE_WIDTH-1:0] carry,
                                                         input logic [VOTE_WIDTH-1:0] addend);
    return {sum ^ carry ^ addend, ((sum & carry) | (sum & addend) | (carry & addend)) << 1};
  endfunction

  function automatic logic [VOTE_WIDTH*2-1:0] settle(input logic [VOTE_WIDTH-1:0] sum,
                                                     input logic [VOTE_WIDTH-1:0] carry);
    return {sum ^ carry, (sum & carry) << 1};
  endfunction

  // Less flags of six two-bit chunks and equal flags of the upper five, then the whole
  // comparison from them
  function automatic logic [10:0] chunks_less(input logic [11:0] a, input logic [11:0] b);
    logic [10:0] flags;
    for (int k = 0; k < 6; k++) flags[k] = a[2*k +: 2] < b[2*k +: 2];
    for (int k = 1; k < 6; k++) flags[k + 5] = a[2*k +: 2] == b[2*k +: 2];
    return flags;
  endfunction

  function automatic logic less(input logic [10:0] flags);
    logic result;
    result = flags[0];
    for (int k = 1; k < 6; k++) result = flags[k] || (flags[k + 5] && result);
    return result;
  endfunction

  // WINDOW TIMER
  // The counts land 15 and 16 cycles after window_end, the net count 30 and its magnitude 31.
  // The judgement stages take six cycles more and the loop filter's frequency step four, so
  // window_done follows window_end by JUDGED cycles.
  // The timer has no reset: the counters' clear reads 1 through reset and holds it at zero.
  always_ff @(posedge clk) begin
    if (clear || window_end) begin
      timer_low  <= '0;
      timer_high <= '0;
      timer_wrap <= 1'b0;
    end else begin
      timer_low  <= timer_low + 5'd1;
      timer_high <= timer_high + 4'(timer_wrap);
      timer_wrap <= timer_low == 5'd30;
    end
    deciding <= !clear && window_age == 6'(JUDGED - 1);
    if (clear)                                                 window_age <= '0;
    else if (window_end)                                       window_age <= 6'd1;
    else if (window_age != '0 && window_age != 6'(JUDGED - 1)) window_age <= window_age + 6'd1;
    else                                                       window_age <= '0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_end    <= 1'b0;
      window_done   <= 1'b0;
      store         <= 1'b0;
      sums_empty    <= 1'b1;
      votes_last    <= 1'b0;
      margins_empty <= 1'b1;
    end else if (window_clear) begin
      window_end    <= 1'b0;
      window_done   <= 1'b0;
      store         <= 1'b0;
      sums_empty    <= 1'b1;
      votes_last    <= window_end;
      margins_empty <= 1'b0;
    end else begin
      window_end    <= {timer_high, timer_low} == 9'(WINDOW - 2);
      window_done   <= window_age == 6'(JUDGED - 1);
      store         <= window_age == 6'(JUDGED - 1) && plan_store;
      sums_empty    <= window_end;
      votes_last    <= window_end;
      margins_empty <= window_end;
    end
  end

  // VOTE COUNTS
  // Carry-save sums of the votes and of the two margins 5 late - 3 early and 5 early - 3 late,
  // which are both at least zero exactly when 4 |early - late| <= early + late. The votes and
  // the margins' steps are registered a cycle late for their fanout, and window_end with them.
  // The sums settle over 11 cycles after the window's end.
  assign {early_total[0], early_total[1]} = carry_save(early_sum[0], early_sum[1], VOTE_WIDTH'(early_vote));
  assign {late_total[0], late_total[1]}   = carry_save(late_sum[0], late_sum[1], VOTE_WIDTH'(late_vote));
  assign {vote_total[0], vote_total[1]}   = carry_save(vote_sum[0], vote_sum[1], VOTE_WIDTH'(early_vote || late_vote));
  assign {late_margin_total[0], late_margin_total[1]}   = carry_save(late_margin_sum[0], late_margin_sum[1], late_margin_step);
  assign {early_margin_total[0], early_margin_total[1]} = carry_save(early_margin_sum[0], early_margin_sum[1], early_margin_step);

  always_ff @(posedge clk) begin
    late_margin_step  <= late ? VOTE_WIDTH'(5) : early ? -VOTE_WIDTH'(3) : '0;
    early_margin_step <= early ? VOTE_WIDTH'(5) : late ? -VOTE_WIDTH'(3) : '0;
    for (int k = 0; k < 2; k++) begin
      early_sum[k]        <= sums_empty ? '0 : early_total[k];
      late_sum[k]         <= sums_empty ? '0 : late_total[k];
      vote_sum[k]         <= sums_empty ? '0 : vote_total[k];
      late_margin_sum[k]  <= margins_empty ? '0 : late_margin_total[k];
      early_margin_sum[k] <= margins_empty ? '0 : early_margin_total[k];
    end
    if (votes_last) begin
      early_settling <= early_total;
      late_settling  <= late_total;
      vote_settling  <= vote_total;
    end else begin
      {early_settling[0], early_settling[1]} <= settle(early_settling[0], early_settling[1]);
      {late_settling[0], late_settling[1]}   <= settle(late_settling[0], late_settling[1]);
      {vote_settling[0], vote_settling[1]}   <= settle(vote_settling[0], vote_settling[1]);
    end

    // The margins restart at window ends alone, never at a clear, because only phase lock
    // judges them, several windows after any clear. Their flops share the fanout.
    margins_last <= window_end;
    if (margins_last) begin
      late_margin_settling  <= late_margin_total;
      early_margin_settling <= early_margin_total;
    end else begin
      {late_margin_settling[0], late_margin_settling[1]} <=
          settle(late_margin_settling[0], late_margin_settling[1]);
      {early_margin_settling[0], early_margin_settling[1]} <=
          settle(early_margin_settling[0], early_margin_settling[1]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vote_stage     <= '0;
      early_vote     <= 1'b0;
      late_vote      <= 1'b0;
      early_window   <= '0;
      late_window    <= '0;
      balanced_votes <= 1'b0;
    end else begin
      early_vote <= early;
      late_vote  <= late;
      vote_stage <= window_clear ? '0 : {vote_stage[RESOLVE-2:0], votes_last};
      if (vote_stage[RESOLVE-1]) begin
        early_window   <= early_settling[0];
        late_window    <= late_settling[0];
        balanced_votes <= !late_margin_settling[0][VOTE_WIDTH-1] && !early_margin_settling[0][VOTE_WIDTH-1]
                          && vote_settling[0] >= VOTE_WIDTH'(MIN_VOTES);
      end
    end
  end

  assign early_count = 16'(early_window);
  assign late_count  = 16'(late_window);

  // WINDOW JUDGEMENT
  // Registered stages run on every cycle and settle before window_done: a copy of the net
  // magnitude, the chunk comparisons, the flags, the outcome of the window and the values it
  // sets. With opposite signs the last band sat nearer the rate when its count was the smaller.
  assign up = !net_negative;

  always_ff @(posedge clk) begin
    limit_q       <= net_limit;
    magnitude     <= net_magnitude;
    near_chunks   <= chunks_less(magnitude, 12'(limit_q));
    closer_chunks <= chunks_less(previous_magnitude, magnitude);
    few_jumps     <= jump_count < 12'(JUMP_LIMIT);
    sparse        <= {d0_count < 12'(IDLE_LIMIT), d180_count < 12'(IDLE_LIMIT),
                      d0_d180_count < 12'(IDLE_LIMIT), d180_d0_count < 12'(IDLE_LIMIT)};
    idle          <= sparse[3] || sparse[2];
    harmonic      <= sparse[1] || sparse[0];
    noise         <= jump_count >= 12'(NOISE_LIMIT);
    near          <= less(near_chunks);
    calm          <= less(near_chunks) && few_jumps;
    balanced      <= balanced_votes;
    balanced_clean <= balanced_votes && !(sparse[1] || sparse[0]);
    closer_before <= less(closer_chunks);
  end

  // OUTCOME
  always_ff @(posedge clk) begin
    crossed   <= previous_valid && net_negative != previous_negative;
    good      <= calm && balanced && !harmonic;
    ready     <= in_freq ? calm && calm_windows == 2'd2 : calm && balanced_clean && calm_windows == 2'd1;
    late_time <= in_freq ? freq_out_of_time : phase_out_of_time;
    quiet     <= !idle && !noise;
    rise      <= up && below_max;
    fall      <= !up && above_min;
  end

  always_ff @(posedge clk) begin
    counted   <= in_band || in_freq || in_phase;
    calm_rise <= in_freq ? calm : good;
    calm_more <= calm_windows + 2'd1;
    go_fail   <= (in_band && (idle || (!near && !crossed && band_out_of_time)))
                 || ((in_freq || in_phase) && (!quiet || (!ready && late_time)))
                 || (in_locked && !quiet);
    go_cause  <= idle ? CAUSE_IDLE : !in_band && noise ? CAUSE_NOISE : in_band ? CAUSE_BAND
                 : in_freq ? CAUSE_FREQ : CAUSE_PHASE;
    go_freq   <= in_band && !idle && (near || crossed || (!band_out_of_time && !rise && !fall));
    go_back   <= in_band && !idle && !near && crossed && closer_before;
    go_above  <= in_band && !idle && !near && !crossed && !band_out_of_time && rise;
    go_below  <= in_band && !idle && !near && !crossed && !band_out_of_time && fall;
    go_phase  <= (in_freq && quiet && ready) || (in_locked && quiet && (!calm || harmonic));
    go_locked <= in_phase && quiet && ready;
    stay      <= (in_freq || in_phase) && quiet && !ready && !late_time;
  end

  // STEP LIMITS
  // The band and the window count change only at a decision or a load, hundreds of cycles
  // before the next use, so their comparisons are registered. The band registers are copied
  // from the word clock first, and the band from its own flop.
  always_ff @(posedge clk) begin
    start_band_q <= start_band;
    kp_q         <= kp_enable;
    start_fine_q <= start_fine;
    band_min_q   <= band_min;
    band_max_q   <= band_max;
    start_order  <= {start_band_q[BAND_WIDTH-1:2] > band_max_q[BAND_WIDTH-1:2],
                     start_band_q[BAND_WIDTH-1:2] == band_max_q[BAND_WIDTH-1:2],
                     start_band_q[1:0] > band_max_q[1:0],
                     start_band_q[BAND_WIDTH-1:2] < band_min_q[BAND_WIDTH-1:2],
                     start_band_q[BAND_WIDTH-1:2] == band_min_q[BAND_WIDTH-1:2],
                     start_band_q[1:0] < band_min_q[1:0]};
    start_band_r <= start_band_q;
    start_target <= start_order[5] || (start_order[4] && start_order[3]) ? band_max_q
                  : start_order[2] || (start_order[1] && start_order[0]) ? band_min_q
                  : start_band_r;
    band_seen    <= band;
    rail_target  <= rail_high && below_max ? band_above : band_below;
  end

  always_ff @(posedge clk) begin
    windows_next      <= step_windows + 5'd1;
    band_out_of_time  <= step_windows >= 5'(BAND_WINDOWS - 1);
    freq_out_of_time  <= step_windows >= 5'(FREQ_WINDOWS - 1);
    phase_out_of_time <= step_windows >= 5'(PHASE_WINDOWS - 1);
    band_above        <= band_seen + 1'b1;
    band_below        <= band_seen - 1'b1;
    band_order        <= {band_seen[BAND_WIDTH-1:2] < band_max_q[BAND_WIDTH-1:2],
                          band_seen[BAND_WIDTH-1:2] == band_max_q[BAND_WIDTH-1:2],
                          band_seen[1:0] < band_max_q[1:0],
                          band_seen[BAND_WIDTH-1:2] > band_min_q[BAND_WIDTH-1:2],
                          band_seen[BAND_WIDTH-1:2] == band_min_q[BAND_WIDTH-1:2],
                          band_seen[1:0] > band_min_q[1:0]};
    below_max         <= band_order[5] || (band_order[4] && band_order[3]);
    above_min         <= band_order[2] || (band_order[1] && band_order[0]);
  end

  // DECISION
  // The outcome holds still from two cycles before window_done, so the values it sets are
  // registered ahead and window_done only selects them.
  always_ff @(posedge clk) begin
    plan_step    <= go_fail ? FAILED : go_freq ? FREQ : go_phase ? PHASE : go_locked ? LOCKED : step;
    plan_cause   <= go_fail ? go_cause : fail_cause;
    plan_band    <= go_back ? previous_band : go_above ? band_above : go_below ? band_below : band_seen;
    plan_windows <= go_freq || go_phase || go_locked ? '0 : counted ? windows_next : step_windows;
    plan_calm    <= go_phase || go_locked ? '0 : stay ? (calm_rise ? calm_more : 2'd0) : calm_windows;
    plan_store   <= go_above || go_below;
    plan_update  <= in_freq;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step               <= START;
      fail_cause         <= CAUSE_NONE;
      band               <= BAND_WIDTH'(START_BAND);
      band_target        <= BAND_WIDTH'(START_BAND);
      load               <= 1'b0;
      load_fine          <= MID_FINE;
      window_clear       <= 1'b1;
      freq_update        <= 1'b0;
      step_windows       <= '0;
      calm_windows       <= '0;
      previous_valid     <= 1'b0;
      previous_band      <= '0;
      previous_negative  <= 1'b0;
      previous_magnitude <= '0;
      starting           <= 1'b1;
    end else begin
      load         <= 1'b0;
      window_clear <= 1'b0;

      // The loop filter takes a load one cycle after it is issued, so the band waits for it
      // and both codes reach the DCO on the same edge. A decision never meets a load.
      if (window_done)  band <= plan_band;
      else if (load)    band <= band_target;
      freq_update <= window_done && plan_update && !restart;

      // The targets matter only beside a load, so they are set on every cycle
      band_target <= starting ? start_target : rail_target;
      load_fine   <= starting ? start_fine_q : MID_FINE;

      if (store) begin
        previous_valid     <= 1'b1;
        previous_band      <= band_seen;
        previous_negative  <= net_negative;
        previous_magnitude <= magnitude;
      end

      // The counts and the cause restart from a copy of starting without reset, because
      // the reset sets them as well
      if (restarted) begin
        fail_cause     <= CAUSE_NONE;
        step_windows   <= '0;
        calm_windows   <= '0;
        previous_valid <= 1'b0;
      end else if (deciding) begin
        fail_cause   <= plan_cause;
        step_windows <= plan_windows;
        calm_windows <= plan_calm;
      end

      if (starting) begin
        load         <= 1'b1;
        window_clear <= 1'b1;
        step         <= BAND;
        starting     <= 1'b0;
      end else begin
        if (window_done) step <= plan_step;

        // A rail moves the band by one and restarts the fine code from mid-scale
        if (rail_rise || rail_fall) begin
          load         <= 1'b1;
          calm_windows <= '0;
        end
      end

      // A restart overrides the step alone, because START sets everything else
      if (restart) begin
        step         <= START;
        starting     <= 1'b1;
        window_clear <= 1'b1;
      end
    end
  end

  // The counters' clear and the integrator's load come from copies without reset, which take
  // most of the fanout. The clocks run through reset, where both copies read 1 from starting.
  always_ff @(posedge clk) begin
    load_integrator <= starting || rail_rise || rail_fall;
    clear           <= restart || starting;
    restarted       <= restart;
  end

  // STEP FLAGS
  // Decoded a cycle late, so that the enables and the window logic see the step from flops.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_band      <= 1'b0;
      in_freq      <= 1'b0;
      in_phase     <= 1'b0;
      in_locked    <= 1'b0;
      phase_enable <= 1'b0;
      prop_enable  <= 1'b0;
      rail_rise    <= 1'b0;
      rail_fall    <= 1'b0;
    end else begin
      in_band      <= step == BAND;
      in_freq      <= step == FREQ;
      in_phase     <= step == PHASE;
      in_locked    <= step == LOCKED;
      phase_enable <= step == PHASE || step == LOCKED;
      prop_enable  <= (in_phase || in_locked) && kp_q;
      rail_rise    <= !restart && in_freq && freq_done && rail_high && below_max;
      rail_fall    <= !restart && in_freq && freq_done && rail_low && above_min && !(rail_high && below_max);
    end
  end

  assign lock = step == LOCKED;
  assign fail = step == FAILED;

endmodule
