// Four-state rotational frequency detector with window counts of net pulses and opposite jumps.
module rotation_detector (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,        // restart the window and forget the last state
  input  logic               window_end,   // last word of the window
  input  logic [15:0]        states,       // eight (s0, s1) pairs in time order, s0 in the even bit
  output logic signed [15:0] net_count,    // up minus down over the last window
  output logic [15:0]        up_count,     // over the last window
  output logic [15:0]        down_count,   // over the last window
  output logic [15:0]        jump_count    // opposite-state jumps over the last window
);

  logic [1:0]        last_state;
  logic              primed;
  logic [3:0]        up_word;
  logic [3:0]        down_word;
  logic [3:0]        jump_word;
  logic signed [15:0] net_sum;
  logic [15:0]       jump_sum;
  logic [15:0]       up_sum;
  logic [15:0]       down_sum;

  // STATE TABLE
  // Table 1 of "A Four State Rotational Frequency Detector for Fast Frequency Acquisition",
  // present state {A, B} and input {X1, X2} to {Freq_Up, Freq_Dn}. The paper's
  // sum-of-products equations disagree with this table, so the table is coded as printed.
  function automatic logic [1:0] pulse(input logic [1:0] present, input logic [1:0] in);
    case ({present, in})
      4'b00_00: pulse = 2'b00;
      4'b00_01: pulse = 2'b10;
      4'b00_10: pulse = 2'b01;
      4'b00_11: pulse = 2'b00;
      4'b01_00: pulse = 2'b01;
      4'b01_01: pulse = 2'b00;
      4'b01_10: pulse = 2'b00;
      4'b01_11: pulse = 2'b10;
      4'b10_00: pulse = 2'b10;
      4'b10_01: pulse = 2'b00;
      4'b10_10: pulse = 2'b00;
      4'b10_11: pulse = 2'b01;
      4'b11_00: pulse = 2'b00;
      4'b11_01: pulse = 2'b01;
      4'b11_10: pulse = 2'b10;
      default:  pulse = 2'b00;
    endcase
  endfunction

  // WORD COUNTS
  always_comb begin
    logic [1:0] present;
    logic [1:0] in;
    logic [1:0] out;
    up_word   = '0;
    down_word = '0;
    jump_word = '0;
    present   = last_state;
    for (int i = 0; i < 8; i++) begin
      in  = {states[2*i], states[2*i+1]};
      out = pulse(present, in);
      if (primed || i > 0) begin
        if (out[1]) up_word = up_word + 4'd1;
        if (out[0]) down_word = down_word + 4'd1;
        if ((present ^ in) == 2'b11) jump_word = jump_word + 4'd1;
      end
      present = in;
    end
  end

  // WINDOW COUNTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_state <= '0;
      primed     <= 1'b0;
      net_sum    <= '0;
      jump_sum   <= '0;
      up_sum     <= '0;
      down_sum   <= '0;
      net_count  <= '0;
      jump_count <= '0;
      up_count   <= '0;
      down_count <= '0;
    end else if (clear) begin
      last_state <= '0;
      primed     <= 1'b0;
      net_sum    <= '0;
      jump_sum   <= '0;
      up_sum     <= '0;
      down_sum   <= '0;
    end else begin
      last_state <= {states[14], states[15]};
      primed     <= 1'b1;
      if (window_end) begin
        net_count  <= net_sum + 16'(up_word) - 16'(down_word);
        jump_count <= jump_sum + 16'(jump_word);
        up_count   <= up_sum + 16'(up_word);
        down_count <= down_sum + 16'(down_word);
        net_sum    <= '0;
        jump_sum   <= '0;
        up_sum     <= '0;
        down_sum   <= '0;
      end else begin
        net_sum  <= net_sum + 16'(up_word) - 16'(down_word);
        jump_sum <= jump_sum + 16'(jump_word);
        up_sum   <= up_sum + 16'(up_word);
        down_sum <= down_sum + 16'(down_word);
      end
    end
  end

endmodule
