// Self-seeding PRBS7 and PRBS31 checker on the received word with a saturating error count.
module prbs_checker #(
  parameter int SEED_BITS   = 64,   // error-free bits before the checker locks
  parameter int UNLOCK_BITS = 4     // errors in one word that drop the lock
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs31,       // 0: x^7 + x^6 + 1, 1: x^31 + x^28 + 1
  input  logic        clear,        // clear the error count
  input  logic [15:0] word,         // word[0] first
  output logic        locked,
  output logic [15:0] error_count
);

  logic [30:0] history;             // history[0] the latest bit
  logic [30:0] history_next;
  logic [7:0]  run;                 // error-free bits while seeding
  logic [7:0]  run_next;
  logic [4:0]  word_errors;
  logic        selected;
  logic        seeded;
  logic [16:0] error_sum;

  // CHECK
  // Seeding shifts in the received bits; once locked the generator runs free, so each
  // received error is counted once and not again at its two taps.
  always_comb begin
    logic predicted;
    history_next = history;
    run_next     = run;
    word_errors  = '0;
    for (int k = 0; k < 16; k++) begin
      predicted = prbs31 ? history_next[30] ^ history_next[27] : history_next[6] ^ history_next[5];
      if (locked) begin
        if (word[k] != predicted) word_errors = word_errors + 5'd1;
        history_next = {history_next[29:0], predicted};
      end else begin
        if (word[k] != predicted) run_next = '0;
        else if (run_next != 8'hff) run_next = run_next + 8'd1;
        history_next = {history_next[29:0], word[k]};
      end
    end
  end

  // An all-zero generator state predicts zeros forever, so it never seeds
  assign seeded    = prbs31 ? history_next != '0 : history_next[6:0] != '0;
  assign error_sum = {1'b0, error_count} + {12'd0, word_errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      run         <= '0;
      locked      <= 1'b0;
      selected    <= 1'b0;
      error_count <= '0;
    end else begin
      selected <= prbs31;
      history  <= history_next;
      if (selected != prbs31) begin
        locked <= 1'b0;
        run    <= '0;
      end else if (locked) begin
        if (word_errors >= 5'(UNLOCK_BITS)) begin
          locked <= 1'b0;
          run    <= '0;
        end
      end else begin
        run    <= run_next;
        locked <= run_next >= 8'(SEED_BITS) && seeded;
      end

      if (clear)              error_count <= '0;
      else if (error_sum[16]) error_count <= 16'hffff;
      else                    error_count <= error_sum[15:0];
    end
  end

endmodule
