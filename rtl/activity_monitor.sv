// Counts data transitions within the D0 samples and within the D180 samples over a window.
module activity_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        window_end,
  input  logic [7:0]  data,          // even bits from D0, odd bits from D180
  output logic [15:0] d0_count,      // last window
  output logic [15:0] d180_count,    // last window
  output logic [15:0] d0_d180_count,    // D0 to the next D180, last window
  output logic [15:0] d180_d0_count     // D180 to the next D0, last window
);

  logic [1:0]  last_bits;            // {D180, D0} of the previous word
  logic [2:0]  d0_word;
  logic [2:0]  d180_word;
  logic [15:0] d0_sum;
  logic [15:0] d180_sum;
  logic [2:0]  d0_d180_word;
  logic [2:0]  d180_d0_word;
  logic [15:0] d0_d180_sum;
  logic [15:0] d180_d0_sum;

  // Transitions between samplers are left out on purpose: two samplers with offsets of
  // opposite sign on an idle input read 1010... and must still count as idle.
  always_comb begin
    logic [4:0] d0;
    logic [4:0] d180;
    d0        = {data[6], data[4], data[2], data[0], last_bits[0]};
    d180      = {data[7], data[5], data[3], data[1], last_bits[1]};
    d0_word   = '0;
    d180_word = '0;
    for (int i = 0; i < 4; i++) begin
      if (d0[i] != d0[i+1])     d0_word   = d0_word + 3'd1;
      if (d180[i] != d180[i+1]) d180_word = d180_word + 3'd1;
    end
  end

  // A DCO at the full bit rate samples every bit with both data samplers, which leaves one
  // of these two counts empty while the loop balances
  always_comb begin
    logic [8:0] serial;
    serial       = {data, last_bits[1]};
    d0_d180_word = '0;
    d180_d0_word = '0;
    for (int i = 0; i < 4; i++) begin
      if (serial[2*i] != serial[2*i+1])   d180_d0_word = d180_d0_word + 3'd1;
      if (serial[2*i+1] != serial[2*i+2]) d0_d180_word = d0_d180_word + 3'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_bits  <= '0;
      d0_sum     <= '0;
      d180_sum   <= '0;
      d0_d180_sum   <= '0;
      d180_d0_sum   <= '0;
      d0_count   <= '0;
      d180_count <= '0;
      d0_d180_count <= '0;
      d180_d0_count <= '0;
    end else if (clear) begin
      last_bits <= {data[7], data[6]};
      d0_sum    <= '0;
      d180_sum  <= '0;
      d0_d180_sum  <= '0;
      d180_d0_sum  <= '0;
    end else begin
      last_bits <= {data[7], data[6]};
      if (window_end) begin
        d0_count   <= d0_sum + 16'(d0_word);
        d180_count <= d180_sum + 16'(d180_word);
        d0_d180_count <= d0_d180_sum + 16'(d0_d180_word);
        d180_d0_count <= d180_d0_sum + 16'(d180_d0_word);
        d0_sum     <= '0;
        d180_sum   <= '0;
        d0_d180_sum   <= '0;
        d180_d0_sum   <= '0;
      end else begin
        d0_sum   <= d0_sum + 16'(d0_word);
        d180_sum <= d180_sum + 16'(d180_word);
        d0_d180_sum <= d0_d180_sum + 16'(d0_d180_word);
        d180_d0_sum <= d180_d0_sum + 16'(d180_d0_word);
      end
    end
  end

endmodule
