// Four-state rotational frequency detector with window counts of net pulses and opposite jumps.
module rotation_detector (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,        // restart the window and forget the last state
  input  logic               window_end,   // last word of the window
  input  logic [15:0]        states,       // eight (s0, s1) pairs in time order, s0 in the even bit
  output logic signed [15:0] net_count,    // up minus down over the last window, 14 cycles after up_count
  output logic [11:0]        net_magnitude,   // |net_count|, a cycle after net_count
  output logic [15:0]        up_count,     // over the last window, 16 cycles after window_end
  output logic [15:0]        down_count,   // over the last window
  output logic [15:0]        jump_count    // opposite-state jumps over the last window
);

  localparam int RESOLVE = 12;      // cycles for a carry-save sum to settle
  localparam int NET_BITS = 13;

  logic [1:0]          last_state;
  logic                primed;
  logic [7:0]          up_pulses;
  logic [7:0]          down_pulses;
  logic [7:0]          opposite_jumps;
  logic [7:0]          up_slot;
  logic [7:0]          down_slot;
  logic [7:0]          jump_slot;
  logic [2:0]          up_quad [2];
  logic [2:0]          down_quad [2];
  logic [2:0]          jump_quad [2];
  logic [3:0]          up_word;
  logic [3:0]          down_word;
  logic [3:0]          jump_word;
  logic [2:0]          end_stage;      // window_end beside the slots, quads and words
  logic                settle_load;    // end_stage[2] kept through a clear, to share the fanout
  logic                net_load;       // resolve_stage[RESOLVE-1] kept through a clear, for the fanout
  logic [1:0]          flush;          // a clear one and two cycles ago
  logic                empty;          // the sums start again at the next edge
  logic [1:0][11:0]    up_sum;     // carry-save: sum bits, then carry bits
  logic [1:0][11:0]    down_sum;
  logic [1:0][11:0]    jump_sum;
  logic [1:0][11:0]    up_total;
  logic [1:0][11:0]    down_total;
  logic [1:0][11:0]    jump_total;
  logic [1:0][11:0]    up_settling;
  logic [1:0][11:0]    down_settling;
  logic [1:0][11:0]    jump_settling;
  logic [1:0][NET_BITS-1:0] net_settling;
  logic [1:0][NET_BITS-1:0] negated_settling;
  logic [RESOLVE+NET_BITS:0] resolve_stage;   // end of the window, delayed one cycle a bit
  logic [11:0]         up_window;
  logic [11:0]         down_window;
  logic [11:0]         jump_window;
  logic signed [12:0]  net_window;
  logic [11:0]         negated_window;
  logic                net_sign;        // net_window's sign, from a flop of its own for half the fanout
  logic                magnitude_load;  // the net count landed in the last cycle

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
  function automatic logic [2:0] popcount(input logic [3:0] bits);
    return ({1'b0, bits[0]} + {1'b0, bits[1]}) + ({1'b0, bits[2]} + {1'b0, bits[3]});
  endfunction

  // Slot pulses, then quad counts, then word counts, each registered. The pipeline is not
  // cleared: the sums stay empty instead for the three cycles that flush it after a clear.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_state <= '0;
      primed     <= 1'b0;
      end_stage  <= '0;
      flush      <= '1;
      empty      <= 1'b1;
    end else begin
      flush <= {flush[0], clear};
      empty <= clear || flush != '0 || end_stage[1];
      if (clear) begin
        last_state <= '0;
        primed     <= 1'b0;
        end_stage  <= '0;
      end else begin
        last_state <= {states[14], states[15]};
        primed     <= 1'b1;
        end_stage  <= {end_stage[1:0], window_end};
      end
    end
  end

  always_comb begin
    logic [1:0] slot_state [9];   // the last word's final state, then this word's eight
    logic [1:0] out;
    slot_state[0] = last_state;
    for (int i = 0; i < 8; i++) slot_state[i+1] = {states[2*i], states[2*i+1]};
    for (int i = 0; i < 8; i++) begin
      out               = pulse(slot_state[i], slot_state[i+1]);
      up_pulses[i]      = out[1] && (primed || i > 0);
      down_pulses[i]    = out[0] && (primed || i > 0);
      opposite_jumps[i] = (slot_state[i] ^ slot_state[i+1]) == 2'b11 && (primed || i > 0);
    end
  end

  always_ff @(posedge clk) begin
    up_slot   <= up_pulses;
    down_slot <= down_pulses;
    jump_slot <= opposite_jumps;
    for (int k = 0; k < 2; k++) begin
      up_quad[k]   <= popcount(up_slot[4*k +: 4]);
      down_quad[k] <= popcount(down_slot[4*k +: 4]);
      jump_quad[k] <= popcount(jump_slot[4*k +: 4]);
    end
    up_word   <= {1'b0, up_quad[0]} + {1'b0, up_quad[1]};
    down_word <= {1'b0, down_quad[0]} + {1'b0, down_quad[1]};
    jump_word <= {1'b0, jump_quad[0]} + {1'b0, jump_quad[1]};
  end

  // WINDOW COUNTS
  // 12 bits hold eight pulses a word over windows of up to 511 words. The sums are kept in
  // carry-save form, one full adder deep. At the window's end they move to a second pair,
  // where half adders settle the carries over 11 cycles, and the net count and its negation
  // settle in the same way over the next 13.
  function automatic logic [23:0] carry_save(input logic [11:0] sum, input logic [11:0] carry,
                                             input logic [11:0] addend);
    return {sum ^ carry ^ addend, ((sum & carry) | (sum & addend) | (carry & addend)) << 1};
  endfunction

  function automatic logic [23:0] settle(input logic [11:0] sum, input logic [11:0] carry);
    return {sum ^ carry, (sum & carry) << 1};
  endfunction

  // a - b as a + ~b + 1 in carry-save form
  function automatic logic [2*NET_BITS-1:0] difference(input logic [11:0] a, input logic [11:0] b);
    logic [NET_BITS-1:0] first;
    logic [NET_BITS-1:0] second;
    first  = {1'b0, a};
    second = ~{1'b0, b};
    return {first ^ second, ((first & second) << 1) | NET_BITS'(1)};
  endfunction

  function automatic logic [2*NET_BITS-1:0] settle_net(input logic [NET_BITS-1:0] sum,
                                                       input logic [NET_BITS-1:0] carry);
    return {sum ^ carry, (sum & carry) << 1};
  endfunction

  assign {up_total[0], up_total[1]}     = carry_save(up_sum[0], up_sum[1], 12'(up_word));
  assign {down_total[0], down_total[1]} = carry_save(down_sum[0], down_sum[1], 12'(down_word));
  assign {jump_total[0], jump_total[1]} = carry_save(jump_sum[0], jump_sum[1], 12'(jump_word));

  always_ff @(posedge clk) begin
    for (int k = 0; k < 2; k++) begin
      up_sum[k]   <= empty ? '0 : up_total[k];
      down_sum[k] <= empty ? '0 : down_total[k];
      jump_sum[k] <= empty ? '0 : jump_total[k];
    end

    settle_load <= end_stage[1];
    if (settle_load) begin
      up_settling   <= up_total;
      down_settling <= down_total;
    end else begin
      {up_settling[0], up_settling[1]}     <= settle(up_settling[0], up_settling[1]);
      {down_settling[0], down_settling[1]} <= settle(down_settling[0], down_settling[1]);
    end
    if (end_stage[2]) jump_settling <= jump_total;
    else              {jump_settling[0], jump_settling[1]} <= settle(jump_settling[0], jump_settling[1]);

    // up - down = up + ~down + 1, and down - up the same way
    net_load       <= resolve_stage[RESOLVE-2];
    magnitude_load <= resolve_stage[RESOLVE+NET_BITS];
    if (net_load) begin
      {net_settling[0], net_settling[1]}         <= difference(up_settling[0], down_settling[0]);
      {negated_settling[0], negated_settling[1]} <= difference(down_settling[0], up_settling[0]);
    end else begin
      {net_settling[0], net_settling[1]}         <= settle_net(net_settling[0], net_settling[1]);
      {negated_settling[0], negated_settling[1]} <= settle_net(negated_settling[0], negated_settling[1]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      resolve_stage <= '0;
      up_window     <= '0;
      down_window   <= '0;
      jump_window   <= '0;
      net_window    <= '0;
    end else begin
      resolve_stage <= clear ? '0 : {resolve_stage[RESOLVE+NET_BITS-1:0], end_stage[2]};
      if (resolve_stage[RESOLVE-1]) begin
        up_window   <= up_settling[0];
        down_window <= down_settling[0];
        jump_window <= jump_settling[0];
      end
      if (resolve_stage[RESOLVE+NET_BITS]) net_window <= $signed(net_settling[0]);
    end
  end

  // The magnitude is picked a cycle after the net count lands, from the negation held beside it.
  always_ff @(posedge clk) begin
    if (resolve_stage[RESOLVE+NET_BITS]) begin
      negated_window <= negated_settling[0][11:0];
      net_sign       <= net_settling[0][12];
    end
    if (magnitude_load) begin
      net_magnitude[5:0]  <= net_sign ? negated_window[5:0] : net_window[5:0];
      net_magnitude[11:6] <= net_window[12] ? negated_window[11:6] : net_window[11:6];
    end
  end

  assign up_count   = 16'(up_window);
  assign down_count = 16'(down_window);
  assign jump_count = 16'(jump_window);
  assign net_count  = 16'(net_window);

endmodule
