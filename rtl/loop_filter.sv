// Proportional and integral paths to the DCO, with a first-order sigma-delta on the fine code.
module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,          // set the integrator to load_fine
  input  logic [5:0]         load_fine,
  input  logic               freq_update,   // add the window's net count
  input  logic signed [15:0] net_count,
  input  logic [2:0]         freq_shift,    // frequency gain 2^-freq_shift LSB a pulse
  input  logic               phase_enable,  // integrate the votes
  input  logic               prop_enable,
  input  logic [2:0]         prop_ramp,     // votes of one sign at half rate, 0 for none
  input  logic               early,         // registered vote, one cycle after the word
  input  logic               late,
  input  logic               early_next,    // vote of the word at the demux pins
  input  logic               late_next,
  input  logic [7:0]         ki,            // integral step in 2^-12 LSB a vote
  output logic [5:0]         fine,
  output logic               prop_up,
  output logic               prop_dn,
  output logic               rail_high,     // last frequency update hit the top
  output logic               rail_low,      // last frequency update hit the bottom
  output logic [17:0]        integrator     // 6.12 fixed point
);

  localparam logic signed [31:0] TOP = 32'sd262143;   // 63 + 4095/4096

  logic signed [31:0] freq_sum;
  logic signed [31:0] phase_sum;
  logic [11:0]        modulator;
  logic [12:0]        modulator_sum;
  logic [6:0]         code_sum;

  // INTEGRAL
  assign freq_sum  = $signed({14'd0, integrator}) + ($signed(32'(net_count)) <<< (5'd12 - {2'd0, freq_shift}));
  assign phase_sum = $signed({14'd0, integrator})
                     + (late  ? $signed({24'd0, ki}) : 32'sd0)
                     - (early ? $signed({24'd0, ki}) : 32'sd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= {6'd32, 12'd0};
      rail_high  <= 1'b0;
      rail_low   <= 1'b0;
    end else if (load) begin
      integrator <= {load_fine, 12'd0};
      rail_high  <= 1'b0;
      rail_low   <= 1'b0;
    end else if (freq_update) begin
      rail_high <= freq_sum > TOP;
      rail_low  <= freq_sum < 0;
      if (freq_sum > TOP)   integrator <= TOP[17:0];
      else if (freq_sum < 0) integrator <= '0;
      else                  integrator <= freq_sum[17:0];
    end else if (phase_enable) begin
      if (phase_sum > TOP)   integrator <= TOP[17:0];
      else if (phase_sum < 0) integrator <= '0;
      else                   integrator <= phase_sum[17:0];
    end
  end

  // SIGMA-DELTA
  assign modulator_sum = {1'b0, modulator} + {1'b0, integrator[11:0]};
  assign code_sum      = {1'b0, integrator[17:12]} + {6'd0, modulator_sum[12]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      modulator <= '0;
      fine      <= 6'd32;
    end else if (load) begin
      modulator <= '0;
      fine      <= load_fine;
    end else begin
      modulator <= modulator_sum[11:0];
      fine      <= code_sum[6] ? 6'd63 : code_sum[5:0];
    end
  end

  // PROPORTIONAL
  // The cell is registered straight from the vote of the word at the demux pins, so a sample
  // reaches the DCO one ck_div4 cycle after the demux. The first prop_ramp votes of one sign fire
  // on alternate votes (a new sign fires at once) and later ones on every vote. That halves the
  // step inside the limit cycle and keeps the full slew on long runs.
  logic       last_late;     // sign of the last vote but one
  logic [2:0] run_length;    // votes of that sign, saturating at prop_ramp
  logic       sign_late;     // sign of the last vote
  logic [2:0] run_now;       // votes of that sign
  logic [2:0] run_step;
  logic       skip_kept;
  logic       skip_stepped;
  logic       skip_now;      // the next vote of sign_late waits
  logic       fire_up;
  logic       fire_dn;

  // The run is brought up to date from the registered vote, and every candidate is formed from
  // flops before that choice, so the new vote passes one gate to the prop flops.
  assign run_step     = run_length >= prop_ramp ? run_length : run_length + 3'd1;
  assign skip_kept    = run_length[0] && run_length < prop_ramp;
  assign skip_stepped = !run_length[0] && run_length + 3'd1 < prop_ramp;

  always_comb begin
    sign_late = last_late;
    run_now   = run_length;
    skip_now  = skip_kept;
    if (late || early) begin
      sign_late = late;
      if (late == last_late) begin
        run_now  = run_step;
        skip_now = skip_stepped;
      end else begin
        run_now  = 3'd1;
        skip_now = prop_ramp > 3'd1;
      end
    end
  end

  assign fire_up = !sign_late || !skip_now;
  assign fire_dn = sign_late || !skip_now;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_late  <= 1'b0;
      run_length <= '0;
      prop_up    <= 1'b0;
      prop_dn    <= 1'b0;
    end else begin
      last_late  <= sign_late;
      run_length <= run_now;
      prop_up    <= prop_enable & fire_up & late_next;
      prop_dn    <= prop_enable & fire_dn & early_next;
    end
  end

endmodule
