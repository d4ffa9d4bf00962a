// Alexander phase detector on one demux word with a three-level majority vote.
module bang_bang (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] data,        // demux word at the pins, data[0] earliest
  input  logic [7:0] edges,       // edges[k] sampled just before data[k]
  output logic       early_next,  // vote of the word registered at the pins
  output logic       late_next,
  output logic       early,       // registered vote: clock early, DCO must slow down
  output logic       late         // registered vote: clock late, DCO must speed up
);

  logic       last_bit;
  logic [7:0] previous;
  logic [7:0] slot_late;           // transition, edge sample already on the new bit
  logic [7:0] slot_early;          // transition, edge sample still on the old bit
  logic [3:0] pair_at_least [4];   // bit i: late less early of the pair at least i - 1
  logic [7:0] quad_at_least [2];   // bit i: late less early of the quad at least i - 3
  logic [7:0] quad_at_least_q [2];

  // Thermometer bit for "at least level" of a group whose late less early lies within +-span
  function automatic logic at_least(input logic [7:0] thermometer, input int span, input int level);
    if (level <= -span) return 1'b1;
    if (level > span) return 1'b0;
    return thermometer[level + span - 1];
  endfunction

  function automatic logic sum_at_least(input logic [7:0] first, input logic [7:0] second, input int span,
                                        input int level);
    logic reached;
    reached = 1'b0;
    for (int part = -span; part <= span; part++) begin
      reached = reached | (at_least(first, span, part) & at_least(second, span, level - part));
    end
    return reached;
  endfunction

  // SLOT VOTES
  assign previous   = {data[6:0], last_bit};
  assign slot_late  = (data ^ previous) & ~(edges ^ data);
  assign slot_early = (data ^ previous) & ~(edges ^ previous);

  // MAJORITY
  // The counts are kept as thermometers, so each level of the tree is one AND-OR. The quads
  // are registered at the pins and the word follows in the next cycle, because the whole tree
  // does not fit one cycle at ss after the demux's output delay. The pin side has no
  // clock-to-Q, so it takes the deeper part.
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      for (int level = -1; level <= 2; level++) begin
        pair_at_least[k][level + 1] = sum_at_least({6'd0, slot_late[2*k], !slot_early[2*k]},
                                                   {6'd0, slot_late[2*k+1], !slot_early[2*k+1]}, 1, level);
      end
    end
    for (int k = 0; k < 2; k++) begin
      for (int level = -3; level <= 4; level++) begin
        quad_at_least[k][level + 3] = sum_at_least({4'd0, pair_at_least[2*k]}, {4'd0, pair_at_least[2*k+1]},
                                                   2, level);
      end
    end
  end

  assign late_next  = sum_at_least(quad_at_least_q[0], quad_at_least_q[1], 4, 1);
  assign early_next = !sum_at_least(quad_at_least_q[0], quad_at_least_q[1], 4, 0);

  // The pipeline flops have no reset: the clocks run through reset, which fills them from the
  // pins, and last_bit stays apart from the data word's flop of the same bit and its fanout.
  always_ff @(posedge clk) begin
    last_bit <= data[7];
    for (int k = 0; k < 2; k++) quad_at_least_q[k] <= quad_at_least[k];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early <= 1'b0;
      late  <= 1'b0;
    end else begin
      early <= early_next;
      late  <= late_next;
    end
  end

endmodule
