// Alexander phase detector on one demux word with a three-level majority vote.
module bang_bang (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] data,    // data[0] earliest
  input  logic [7:0] edges,   // edges[k] sampled just before data[k]
  output logic       early,   // clock early, DCO must slow down
  output logic       late     // clock late, DCO must speed up
);

  logic       last_bit;
  logic [3:0] early_count;
  logic [3:0] late_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) last_bit <= 1'b0;
    else        last_bit <= data[7];
  end

  // VOTES
  always_comb begin
    logic previous;
    early_count = '0;
    late_count  = '0;
    previous    = last_bit;
    for (int k = 0; k < 8; k++) begin
      if (previous != data[k]) begin
        if (edges[k] == previous) early_count = early_count + 4'd1;
        else                      late_count  = late_count + 4'd1;
      end
      previous = data[k];
    end
  end

  // MAJORITY
  assign early = early_count > late_count;
  assign late  = late_count > early_count;

endmodule
