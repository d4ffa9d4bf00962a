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
  input  logic               early,
  input  logic               late,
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
  // Registered once after the vote, two ck_div4 cycles after the demux word in all.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prop_up <= 1'b0;
      prop_dn <= 1'b0;
    end else begin
      prop_up <= prop_enable & late;
      prop_dn <= prop_enable & early;
    end
  end

endmodule
