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
  input  logic signed [15:0]    net_count,
  input  logic [15:0]           jump_count,
  input  logic [15:0]           d0_count,
  input  logic [15:0]           d180_count,
  input  logic [15:0]           d0_d180_count,
  input  logic [15:0]           d180_d0_count,
  input  logic                  early,
  input  logic                  late,
  input  logic                  rail_high,
  input  logic                  rail_low,
  output logic                  clear,         // restart the window counters
  output logic                  window_end,
  output logic [BAND_WIDTH-1:0] band,
  output logic                  load,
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

  logic [8:0]            window_timer;
  logic                  window_done;
  logic                  freq_check;
  logic [4:0]            step_windows;
  logic [1:0]            calm_windows;
  logic [15:0]           early_sum;
  logic [15:0]           late_sum;

  logic                  previous_valid;
  logic                  previous_up;
  logic [BAND_WIDTH-1:0] previous_band;
  logic [15:0]           previous_magnitude;

  logic [15:0]           magnitude;
  logic                  up;
  logic                  idle;
  logic                  noise;
  logic                  harmonic;
  logic                  calm;
  logic                  balanced;
  logic [16:0]           vote_total;
  logic [15:0]           vote_difference;
  logic [4:0]            windows_next;
  logic [BAND_WIDTH-1:0] band_target;         // band that goes with the next fine-code load

  // WINDOW TIMER
  assign window_end = window_timer == 9'(WINDOW - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_timer <= '0;
      window_done  <= 1'b0;
      early_sum    <= '0;
      late_sum     <= '0;
      early_count  <= '0;
      late_count   <= '0;
    end else if (clear) begin
      window_timer <= '0;
      window_done  <= 1'b0;
      early_sum    <= '0;
      late_sum     <= '0;
    end else begin
      window_timer <= window_end ? '0 : window_timer + 9'd1;
      window_done  <= window_end;
      if (window_end) begin
        early_count <= early_sum + 16'(early);
        late_count  <= late_sum + 16'(late);
        early_sum   <= '0;
        late_sum    <= '0;
      end else begin
        early_sum <= early_sum + 16'(early);
        late_sum  <= late_sum + 16'(late);
      end
    end
  end

  // WINDOW JUDGEMENT
  assign up              = !net_count[15];
  assign magnitude       = net_count[15] ? 16'(-net_count) : 16'(net_count);
  assign idle            = d0_count < 16'(IDLE_LIMIT) || d180_count < 16'(IDLE_LIMIT);
  assign harmonic        = d0_d180_count < 16'(IDLE_LIMIT) || d180_d0_count < 16'(IDLE_LIMIT);
  assign noise           = jump_count >= 16'(NOISE_LIMIT);
  assign calm            = magnitude < {8'd0, net_limit} && jump_count < 16'(JUMP_LIMIT);
  assign vote_total      = {1'b0, early_count} + {1'b0, late_count};
  assign vote_difference = early_count > late_count ? early_count - late_count : late_count - early_count;
  assign balanced        = {1'b0, vote_difference, 2'b00} <= {2'b00, vote_total}
                           && vote_total >= 17'(MIN_VOTES);
  assign windows_next    = step_windows + 5'd1;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step               <= START;
      fail_cause         <= CAUSE_NONE;
      band               <= BAND_WIDTH'(START_BAND);
      band_target        <= BAND_WIDTH'(START_BAND);
      load               <= 1'b0;
      load_fine          <= MID_FINE;
      clear              <= 1'b1;
      freq_update        <= 1'b0;
      freq_check         <= 1'b0;
      step_windows       <= '0;
      calm_windows       <= '0;
      previous_valid     <= 1'b0;
      previous_up        <= 1'b0;
      previous_band      <= '0;
      previous_magnitude <= '0;
    end else begin
      load        <= 1'b0;
      clear       <= 1'b0;
      freq_update <= 1'b0;
      freq_check  <= freq_update;

      // The loop filter takes a load one cycle after it is issued, so the band waits for it
      // and both codes reach the DCO on the same edge
      if (load) band <= band_target;

      if (restart) begin
        step       <= START;
        clear      <= 1'b1;
      end else begin
        case (step)
          START: begin
            if (start_band > band_max)      band_target <= band_max;
            else if (start_band < band_min) band_target <= band_min;
            else                            band_target <= start_band;
            load           <= 1'b1;
            load_fine      <= start_fine;
            clear          <= 1'b1;
            fail_cause     <= CAUSE_NONE;
            step_windows   <= '0;
            calm_windows   <= '0;
            previous_valid <= 1'b0;
            step           <= BAND;
          end

          BAND: if (window_done) begin
            step_windows <= windows_next;
            if (idle) begin
              step       <= FAILED;
              fail_cause <= CAUSE_IDLE;
            end else if (magnitude < {8'd0, net_limit}) begin
              step         <= FREQ;
              step_windows <= '0;
            end else if (previous_valid && up != previous_up) begin
              // Settle on whichever of the last two bands sat nearer the rate
              if (previous_magnitude < magnitude) band <= previous_band;
              step         <= FREQ;
              step_windows <= '0;
            end else if (windows_next >= 5'(BAND_WINDOWS)) begin
              step       <= FAILED;
              fail_cause <= CAUSE_BAND;
            end else if (up && band < band_max) begin
              previous_valid     <= 1'b1;
              previous_up        <= up;
              previous_band      <= band;
              previous_magnitude <= magnitude;
              band               <= band + 1'b1;
            end else if (!up && band > band_min) begin
              previous_valid     <= 1'b1;
              previous_up        <= up;
              previous_band      <= band;
              previous_magnitude <= magnitude;
              band               <= band - 1'b1;
            end else begin
              // At a band limit the fine code may still reach the rate
              step         <= FREQ;
              step_windows <= '0;
            end
          end

          FREQ: begin
            if (window_done) begin
              step_windows <= windows_next;
              freq_update  <= 1'b1;
              if (idle) begin
                step       <= FAILED;
                fail_cause <= CAUSE_IDLE;
              end else if (noise) begin
                step       <= FAILED;
                fail_cause <= CAUSE_NOISE;
              end else if (calm && calm_windows == 2'd2) begin
                step         <= PHASE;
                step_windows <= '0;
                calm_windows <= '0;
              end else if (windows_next >= 5'(FREQ_WINDOWS)) begin
                step       <= FAILED;
                fail_cause <= CAUSE_FREQ;
              end else begin
                calm_windows <= calm ? calm_windows + 2'd1 : 2'd0;
              end
            end
            // A rail moves the band by one and restarts the fine code from mid-scale
            if (freq_check && rail_high && band < band_max) begin
              band_target  <= band + 1'b1;
              load         <= 1'b1;
              load_fine    <= MID_FINE;
              calm_windows <= '0;
            end else if (freq_check && rail_low && band > band_min) begin
              band_target  <= band - 1'b1;
              load         <= 1'b1;
              load_fine    <= MID_FINE;
              calm_windows <= '0;
            end
          end

          PHASE: if (window_done) begin
            step_windows <= windows_next;
            if (idle) begin
              step       <= FAILED;
              fail_cause <= CAUSE_IDLE;
            end else if (noise) begin
              step       <= FAILED;
              fail_cause <= CAUSE_NOISE;
            end else if (calm && balanced && !harmonic && calm_windows == 2'd1) begin
              step         <= LOCKED;
              step_windows <= '0;
              calm_windows <= '0;
            end else if (windows_next >= 5'(PHASE_WINDOWS)) begin
              step       <= FAILED;
              fail_cause <= CAUSE_PHASE;
            end else begin
              calm_windows <= (calm && balanced && !harmonic) ? calm_windows + 2'd1 : 2'd0;
            end
          end

          LOCKED: if (window_done) begin
            if (idle) begin
              step       <= FAILED;
              fail_cause <= CAUSE_IDLE;
            end else if (noise) begin
              step       <= FAILED;
              fail_cause <= CAUSE_NOISE;
            end else if (!calm || harmonic) begin
              step         <= PHASE;
              step_windows <= '0;
              calm_windows <= '0;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // OUTPUTS
  assign phase_enable = step == PHASE || step == LOCKED;
  assign prop_enable  = phase_enable && kp_enable;
  assign lock         = step == LOCKED;
  assign fail         = step == FAILED;

endmodule
