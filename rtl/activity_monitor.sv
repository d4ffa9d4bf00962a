// Counts data transitions within the D0 samples and within the D180 samples over a window.
module activity_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        window_end,
  input  logic [7:0]  data,            // even bits from D0, odd bits from D180
  output logic [15:0] d0_count,        // last window, 15 cycles after window_end
  output logic [15:0] d180_count,      // last window
  output logic [15:0] d0_d180_count,   // D0 to the next D180, last window
  output logic [15:0] d180_d0_count    // D180 to the next D0, last window
);

  localparam int RESOLVE = 12;         // cycles for a carry-save sum to settle

  logic [1:0]  last_bits;              // {D180, D0} of the previous word
  logic [3:0]  d0_flips;
  logic [3:0]  d180_flips;
  logic [3:0]  d0_d180_flips;
  logic [3:0]  d180_d0_flips;
  logic [3:0]  d0_flips_q;
  logic [3:0]  d180_flips_q;
  logic [3:0]  d0_d180_flips_q;
  logic [3:0]  d180_d0_flips_q;
  logic [2:0]  d0_word;
  logic [2:0]  d180_word;
  logic [2:0]  d0_d180_word;
  logic [2:0]  d180_d0_word;
  logic [1:0]  end_stage;              // window_end beside the transitions and the word counts
  logic        settle_load;            // end_stage[1] kept through a clear, to share the fanout
  logic        pairs_load;             // resolve_stage[RESOLVE-1] kept through a clear, the same way
  logic        flush;                  // a clear one cycle ago
  logic        empty;                  // the sums start again at the next edge
  logic [1:0][11:0] d0_sum;             // carry-save: sum bits, then carry bits
  logic [1:0][11:0] d180_sum;
  logic [1:0][11:0] d0_d180_sum;
  logic [1:0][11:0] d180_d0_sum;
  logic [1:0][11:0] d0_total;
  logic [1:0][11:0] d180_total;
  logic [1:0][11:0] d0_d180_total;
  logic [1:0][11:0] d180_d0_total;
  logic [1:0][11:0] d0_settling;
  logic [1:0][11:0] d180_settling;
  logic [1:0][11:0] d0_d180_settling;
  logic [1:0][11:0] d180_d0_settling;
  logic [RESOLVE-1:0] resolve_stage;  // end of the window, delayed one cycle a bit
  logic [11:0] d0_window;
  logic [11:0] d180_window;
  logic [11:0] d0_d180_window;
  logic [11:0] d180_d0_window;

  function automatic logic [2:0] popcount(input logic [3:0] bits);
    return ({1'b0, bits[0]} + {1'b0, bits[1]}) + ({1'b0, bits[2]} + {1'b0, bits[3]});
  endfunction

  // WORD COUNTS
  // Transitions between samplers are left out on purpose: two samplers with offsets of
  // opposite sign on an idle input read 1010... and must still count as idle.
  always_comb begin
    logic [4:0] d0;
    logic [4:0] d180;
    d0         = {data[6], data[4], data[2], data[0], last_bits[0]};
    d180       = {data[7], data[5], data[3], data[1], last_bits[1]};
    d0_flips   = d0[4:1] ^ d0[3:0];
    d180_flips = d180[4:1] ^ d180[3:0];
  end

  // A DCO at the full bit rate samples every bit with both data samplers, which leaves one
  // of these two counts empty while the loop balances
  always_comb begin
    logic [8:0] serial;
    serial = {data, last_bits[1]};
    for (int i = 0; i < 4; i++) begin
      d180_d0_flips[i] = serial[2*i] != serial[2*i+1];
      d0_d180_flips[i] = serial[2*i+1] != serial[2*i+2];
    end
  end

  // The pipeline is not cleared: the sums stay empty instead for the two cycles that flush it
  // after a clear.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_bits <= '0;
      end_stage <= '0;
      flush     <= 1'b1;
      empty     <= 1'b1;
    end else begin
      last_bits <= {data[7], data[6]};
      end_stage <= clear ? '0 : {end_stage[0], window_end};
      flush     <= clear;
      empty     <= clear || flush || end_stage[0];
    end
  end

  always_ff @(posedge clk) begin
    d0_flips_q      <= d0_flips;
    d180_flips_q    <= d180_flips;
    d0_d180_flips_q <= d0_d180_flips;
    d180_d0_flips_q <= d180_d0_flips;
    d0_word         <= popcount(d0_flips_q);
    d180_word       <= popcount(d180_flips_q);
    d0_d180_word    <= popcount(d0_d180_flips_q);
    d180_d0_word    <= popcount(d180_d0_flips_q);
  end

  // WINDOW COUNTS
  // Carry-save sums, settled by half adders over 11 cycles after the window's end.
  function automatic logic [23:0] carry_save(input logic [11:0] sum, input logic [11:0] carry,
                                             input logic [11:0] addend);
    return {sum ^ carry ^ addend, ((sum & carry) | (sum & addend) | (carry & addend)) << 1};
  endfunction

  function automatic logic [23:0] settle(input logic [11:0] sum, input logic [11:0] carry);
    return {sum ^ carry, (sum & carry) << 1};
  endfunction

  assign {d0_total[0], d0_total[1]}           = carry_save(d0_sum[0], d0_sum[1], 12'(d0_word));
  assign {d180_total[0], d180_total[1]}       = carry_save(d180_sum[0], d180_sum[1], 12'(d180_word));
  assign {d0_d180_total[0], d0_d180_total[1]} = carry_save(d0_d180_sum[0], d0_d180_sum[1], 12'(d0_d180_word));
  assign {d180_d0_total[0], d180_d0_total[1]} = carry_save(d180_d0_sum[0], d180_d0_sum[1], 12'(d180_d0_word));

  always_ff @(posedge clk) begin
    for (int k = 0; k < 2; k++) begin
      d0_sum[k]      <= empty ? '0 : d0_total[k];
      d180_sum[k]    <= empty ? '0 : d180_total[k];
      d0_d180_sum[k] <= empty ? '0 : d0_d180_total[k];
      d180_d0_sum[k] <= empty ? '0 : d180_d0_total[k];
    end
    settle_load <= end_stage[0];
    pairs_load  <= resolve_stage[RESOLVE-2];
    if (settle_load) begin
      d0_settling   <= d0_total;
      d180_settling <= d180_total;
    end else begin
      {d0_settling[0], d0_settling[1]}     <= settle(d0_settling[0], d0_settling[1]);
      {d180_settling[0], d180_settling[1]} <= settle(d180_settling[0], d180_settling[1]);
    end
    if (end_stage[1]) begin
      d0_d180_settling <= d0_d180_total;
      d180_d0_settling <= d180_d0_total;
    end else begin
      {d0_d180_settling[0], d0_d180_settling[1]} <= settle(d0_d180_settling[0], d0_d180_settling[1]);
      {d180_d0_settling[0], d180_d0_settling[1]} <= settle(d180_d0_settling[0], d180_d0_settling[1]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      resolve_stage  <= '0;
      d0_window      <= '0;
      d180_window    <= '0;
      d0_d180_window <= '0;
      d180_d0_window <= '0;
    end else begin
      resolve_stage <= clear ? '0 : {resolve_stage[RESOLVE-2:0], end_stage[1]};
      if (resolve_stage[RESOLVE-1]) begin
        d0_window   <= d0_settling[0];
        d180_window <= d180_settling[0];
      end
      if (pairs_load) begin
        d0_d180_window <= d0_d180_settling[0];
        d180_d0_window <= d180_d0_settling[0];
      end
    end
  end

  assign d0_count      = 16'(d0_window);
  assign d180_count    = 16'(d180_window);
  assign d0_d180_count = 16'(d0_d180_window);
  assign d180_d0_count = 16'(d180_d0_window);

endmodule
