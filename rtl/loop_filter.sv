// Proportional and integral paths to the DCO, with a first-order sigma-delta on the fine code.
module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,            // set the integrator to load_fine
  input  logic               load_integrator, // load again, from a flop of its own for the fanout
  input  logic [5:0]         load_fine,
  input  logic               freq_update,     // add the window's net count
  input  logic               net_negative,    // sign of the window's net count
  input  logic [11:0]        net_magnitude,   // and its magnitude
  input  logic [2:0]         freq_shift,      // frequency gain 2^-freq_shift LSB a pulse
  input  logic               phase_enable,    // integrate the votes
  input  logic               prop_enable,
  input  logic [2:0]         prop_ramp,       // votes of one sign at half rate, 0 for none
  input  logic               early_next,      // vote from the quad counts registered at the pins
  input  logic               late_next,
  input  logic [7:0]         ki,              // integral step in 2^-12 LSB a vote
  output logic [5:0]         fine,
  output logic               prop_up,
  output logic               prop_dn,
  output logic               rail_high,       // last frequency update hit the top
  output logic               rail_low,        // last frequency update hit the bottom
  output logic               freq_done,       // the frequency update has landed and the rails are valid
  output logic [17:0]        integrator       // 6.12 fixed point
);

  localparam int DIGITS     = 9;              // base-4 digits of the integrator
  localparam int FRACTION   = 6;              // digits below the fine code
  localparam int SETTLE     = DIGITS + 4;     // cycles for a frequency update's carries and clamp

  logic [17:0] loaded;
  logic [1:0]  digit [DIGITS];
  logic        carry_up [DIGITS];             // +1 into the next digit, the last one an overflow
  logic        carry_down [DIGITS];           // -1 into the next digit, the last one an underflow
  logic signed [2:0] increment [DIGITS];     // registered step, a signed digit each
  logic        beyond_high;                   // the frequency step alone leaves the range
  logic        beyond_low;
  logic        clamp_high;                    // a rail lands on the integrator at the next edge
  logic        clamp_low;
  logic        clamp_any;                     // either, for the digits
  logic        clamp_up;                      // clamp_high, for the digits
  logic        start;                         // a frequency update begins
  logic        vote_open;                     // the votes are integrated, a cycle late

  logic [2:0]  shift_q;
  logic [1:0]  fine_shift;
  logic [15:0] shifted_coarse;
  logic [17:0] shifted_middle;
  logic [23:0] freq_magnitude;
  logic        freq_negative;
  logic        freq_beyond;                   // the step alone leaves the integrator's range
  logic [3:0]  settle_count;
  logic        freq_busy;

  logic        early;                         // registered vote, two cycles after the word
  logic        late;
  logic [17:0] ki_q;
  logic signed [2:0] freq_change [DIGITS];   // the frequency step as signed digits
  logic signed [2:0] ki_up [DIGITS];         // ki and -ki as signed digits, zero while the votes wait
  logic signed [2:0] ki_down [DIGITS];

  logic [1:0]  modulator [FRACTION];
  logic        modulator_carry [FRACTION];
  logic [5:0]  coarse_up;                     // one above the integrator's integer part, at most 63

  // One base-4 digit plus a signed change and the carry from the digit below
  function automatic logic [3:0] digit_step(input logic [1:0] value, input logic signed [2:0] change,
                                            input logic up, input logic down);
    logic signed [4:0] total;
    total = $signed({3'b000, value}) + 5'(change) + $signed({4'b0000, up}) - $signed({4'b0000, down});
    return {total >= 5'sd4, total < 5'sd0, total[1:0]};
  endfunction

  // FREQUENCY STEP
  // The net count lands tens of cycles before freq_update, so the shift runs freely in stages.
  assign fine_shift = ~shift_q[1:0];

  always_ff @(posedge clk) begin
    shift_q        <= freq_shift;
    shifted_coarse <= shift_q[2] ? 16'(net_magnitude) : 16'(net_magnitude) << 4;
    shifted_middle <= fine_shift[1] ? 18'(shifted_coarse) << 2 : 18'(shifted_coarse);
    freq_magnitude <= fine_shift[0] ? 24'(shifted_middle) << 6 : 24'(shifted_middle) << 5;
    freq_negative  <= net_negative;
    freq_beyond    <= freq_magnitude[23:18] != '0;
    for (int k = 0; k < DIGITS; k++) begin
      freq_change[k] <= freq_negative ? -$signed({1'b0, freq_magnitude[2*k +: 2]})
                                      : $signed({1'b0, freq_magnitude[2*k +: 2]});
      ki_up[k]       <= vote_open ? $signed({1'b0, ki_q[2*k +: 2]}) : '0;
      ki_down[k]     <= vote_open ? -$signed({1'b0, ki_q[2*k +: 2]}) : '0;
    end
    ki_q           <= 18'(ki);
  end

  // INTEGRAL
  // The integrator is held as base-4 digits whose carries are registered, so every cycle adds at
  // most one digit and one carry. A carry out of the top digit clamps the whole integrator two
  // cycles later. A frequency update holds the votes off until its carries have settled, give or
  // take the cycles of the gate's own registers, which is harmless because the digits add both.
  assign loaded     = {load_fine, 12'd0};
  assign start      = freq_update && !freq_busy;

  always_comb begin
    for (int k = 0; k < DIGITS; k++) integrator[2*k +: 2] = digit[k];
  end

  // The votes are registered here again from the pins' vote, without reset, so that the copies
  // stay apart from the vote flops and their fanout.
  always_ff @(posedge clk) begin
    early     <= early_next;
    late      <= late_next;
    vote_open <= phase_enable && !freq_busy && !freq_update;
  end

  always_ff @(posedge clk) begin
    for (int k = 0; k < DIGITS; k++) begin
      increment[k] <= start && !freq_beyond ? freq_change[k]
                      : late                ? ki_up[k]
                      : early               ? ki_down[k]
                      : '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beyond_high <= 1'b0;
      beyond_low  <= 1'b0;
      clamp_high  <= 1'b0;
      clamp_low   <= 1'b0;
    end else begin
      beyond_high <= !load && start && freq_beyond && !freq_negative;
      beyond_low  <= !load && start && freq_beyond && freq_negative;
      clamp_high  <= !load && (carry_up[DIGITS-1] || beyond_high);
      clamp_low   <= !load && (carry_down[DIGITS-1] || beyond_low);
    end
  end

  // The digits take the clamp from copies without reset, which carry its fanout.
  always_ff @(posedge clk) begin
    clamp_any <= !load && (carry_up[DIGITS-1] || beyond_high || carry_down[DIGITS-1] || beyond_low);
    clamp_up  <= carry_up[DIGITS-1] || beyond_high;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_count <= '0;
      freq_busy    <= 1'b0;
      freq_done    <= 1'b0;
      rail_high    <= 1'b0;
      rail_low     <= 1'b0;
    end else if (load) begin
      settle_count <= '0;
      freq_busy    <= 1'b0;
      freq_done    <= 1'b0;
      rail_high    <= 1'b0;
      rail_low     <= 1'b0;
    end else begin
      freq_done <= freq_busy && settle_count == 4'd1;
      if (start) begin
        settle_count <= 4'(SETTLE);
        freq_busy    <= 1'b1;
        rail_high    <= 1'b0;
        rail_low     <= 1'b0;
      end else if (freq_busy) begin
        settle_count <= settle_count - 4'd1;
        freq_busy    <= settle_count != 4'd1;
        rail_high    <= rail_high || clamp_high;
        rail_low     <= rail_low || clamp_low;
      end
    end
  end

  // The digits and the modulator have no reset: training loads the integrator right after reset,
  // and fine comes from its own reset flops until then.
  always_ff @(posedge clk) begin
    if (load_integrator || clamp_any) begin
      for (int k = 0; k < DIGITS; k++) begin
        digit[k]      <= load_integrator ? loaded[2*k +: 2] : {2{clamp_up}};
        carry_up[k]   <= 1'b0;
        carry_down[k] <= 1'b0;
      end
    end else begin
      for (int k = 0; k < DIGITS; k++) begin
        logic [3:0] result;
        result = digit_step(digit[k], increment[k], k == 0 ? 1'b0 : carry_up[k-1],
                            k == 0 ? 1'b0 : carry_down[k-1]);
        digit[k]      <= result[1:0];
        carry_up[k]   <= result[3];
        carry_down[k] <= result[2];
      end
    end
  end

  // SIGMA-DELTA
  // The modulator is an accumulator of base-4 digits with registered carries.
  always_ff @(posedge clk) begin
    if (load) begin
      for (int k = 0; k < FRACTION; k++) begin
        modulator[k]       <= '0;
        modulator_carry[k] <= 1'b0;
      end
    end else begin
      for (int k = 0; k < FRACTION; k++) begin
        logic [2:0] total;
        total = {1'b0, modulator[k]} + {1'b0, digit[k]} + {2'b00, k == 0 ? 1'b0 : modulator_carry[k-1]};
        modulator[k]       <= total[1:0];
        modulator_carry[k] <= total[2];
      end
    end
  end

  // The code above the integer part is registered from the last cycle, which differs only in
  // the cycle after a carry reaches the integer part. The top digit wraps for the cycles before
  // its clamp lands, so fine takes the rail at once.
  always_ff @(posedge clk) begin
    coarse_up <= integrator[17:12] == 6'd63 ? 6'd63 : integrator[17:12] + 6'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                  fine <= 6'd32;
    else if (load_integrator)                    fine <= load_fine;
    else if (carry_up[DIGITS-1] || clamp_high)   fine <= 6'd63;
    else if (carry_down[DIGITS-1] || clamp_low)  fine <= 6'd0;
    else if (modulator_carry[FRACTION-1])        fine <= coarse_up;
    else                                         fine <= integrator[17:12];
  end

  // PROPORTIONAL
  // The cell is registered straight from the vote formed a cycle after the demux pins, so a
  // sample reaches the DCO two ck_div4 cycles after the demux. The first prop_ramp votes of one
  // sign fire on alternate votes (a new sign fires at once) and later ones on every vote. That
  // halves the step inside the limit cycle and keeps the full slew on long runs.
  logic [2:0] ramp;          // prop_ramp, held on ck_div4
  logic [2:0] ramp_less;     // prop_ramp - 1, at least zero
  logic       ramp_long;     // prop_ramp above 1
  logic       held_late;     // sign of the votes before the last one
  logic       held_odd;      // their count is odd
  logic [2:0] held_short;    // votes short of prop_ramp
  logic       run_late;      // the same after the last vote
  logic       run_odd;
  logic [2:0] run_short;
  logic       fire_up;
  logic       fire_dn;

  // The run is registered from the delayed votes and brought up to date with the last vote in
  // logic. It is kept as its sign, the parity of its count and the votes it lacks to reach
  // prop_ramp, so that a vote of its sign skips when the count is odd and short of prop_ramp.
  // The fire flags are formed for each value of the last vote and picked by it, so the pin-side
  // vote only gates the prop flops.
  always_comb begin
    logic       skip_none;
    logic       skip_same;
    logic       same_odd;
    logic [2:0] same_short;
    same_odd   = held_short != '0 ? !held_odd : held_odd;
    same_short = held_short != '0 ? held_short - 3'd1 : held_short;
    run_late   = late || (held_late && !early);
    if (late) begin
      run_odd   = held_late ? same_odd : 1'b1;
      run_short = held_late ? same_short : ramp_less;
    end else if (early) begin
      run_odd   = held_late ? 1'b1 : same_odd;
      run_short = held_late ? ramp_less : same_short;
    end else begin
      run_odd   = held_odd;
      run_short = held_short;
    end

    skip_none = held_odd && held_short != '0;
    skip_same = !held_odd && held_short[2:1] != '0;
    if (late) begin
      fire_up = !held_late || !skip_same;
      fire_dn = held_late || !skip_same;
      if (!held_late) begin
        fire_up = !ramp_long;
        fire_dn = 1'b1;
      end
    end else if (early) begin
      fire_up = !held_late || !skip_same;
      fire_dn = held_late || !skip_same;
      if (held_late) begin
        fire_up = 1'b1;
        fire_dn = !ramp_long;
      end
    end else begin
      fire_up = !held_late || !skip_none;
      fire_dn = held_late || !skip_none;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ramp       <= '0;
      ramp_less  <= '0;
      ramp_long  <= 1'b0;
      held_late  <= 1'b0;
      held_odd   <= 1'b0;
      held_short <= '0;
      prop_up    <= 1'b0;
      prop_dn    <= 1'b0;
    end else begin
      ramp       <= prop_ramp;
      ramp_less  <= ramp == '0 ? '0 : ramp - 3'd1;
      ramp_long  <= ramp > 3'd1;
      held_late  <= run_late;
      held_odd   <= run_odd;
      held_short <= run_short;
      prop_up    <= prop_enable & fire_up & late_next;
      prop_dn    <= prop_enable & fire_dn & early_next;
    end
  end

endmodule
