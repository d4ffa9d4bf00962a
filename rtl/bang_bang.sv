// Alexander phase detector on one demux word with a three-level majority vote.
module bang_bang (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] data,        // demux word, data[0] earliest
  input  logic [7:0] edges,       // edges[k] sampled just before data[k]
  output logic       early_next,  // vote of the word at the inputs
  output logic       late_next,
  output logic       early,       // registered vote: clock early, DCO must slow down
  output logic       late         // registered vote: clock late, DCO must speed up
);

  logic              last_bit;
  logic [7:0]        previous;
  logic [7:0]        transition;
  logic [7:0]        edge_moved;    // edge sample already shows the new bit
  logic signed [2:0] pair_sum [4];
  logic signed [3:0] half_sum [2];
  logic signed [4:0] word_sum;      // late votes less early votes

  function automatic logic signed [2:0] slot_vote(input logic changed, input logic moved);
    if (!changed) return 3'sd0;
    return moved ? 3'sd1 : -3'sd1;
  endfunction

  assign previous   = {data[6:0], last_bit};
  assign transition = data ^ previous;
  assign edge_moved = edges ^ previous;

  // MAJORITY
  // A balanced tree of signed slot votes maps shallower than two popcounts and a compare,
  // and this path runs from the demux pins to the proportional flops in one cycle.
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      pair_sum[k] = slot_vote(transition[2*k], edge_moved[2*k])
                    + slot_vote(transition[2*k+1], edge_moved[2*k+1]);
    end
    for (int k = 0; k < 2; k++) begin
      half_sum[k] = 4'(pair_sum[2*k]) + 4'(pair_sum[2*k+1]);
    end
    word_sum = 5'(half_sum[0]) + 5'(half_sum[1]);
  end

  assign early_next = word_sum < 0;
  assign late_next  = word_sum > 0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_bit <= 1'b0;
      early    <= 1'b0;
      late     <= 1'b0;
    end else begin
      last_bit <= data[7];
      early    <= early_next;
      late     <= late_next;
    end
  end

endmodule
