// Word-parallel self-seeding PRBS7 and PRBS31 checker with a saturating error count.
module prbs_checker #(
  parameter int SEED_WORDS  = 4,    // consecutive clean words before the checker locks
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

  localparam int RUN_WIDTH = SEED_WORDS > 1 ? $clog2(SEED_WORDS) : 1;

  // Row k (bits 31k to 31k + 30) holds the history bits whose sum is bit k of the next word
  function automatic logic [495:0] generator_matrix(input logic long);
    logic [1456:0] taps;
    for (int n = 0; n < 31; n++) taps[31*n +: 31] = 31'(1) << (30 - n);
    for (int n = 31; n < 47; n++) begin
      taps[31*n +: 31] = long ? taps[31*(n-28) +: 31] ^ taps[31*(n-31) +: 31]
                              : taps[31*(n-6) +: 31] ^ taps[31*(n-7) +: 31];
    end
    return taps[1456:961];
  endfunction

  localparam logic [495:0] MATRIX7  = generator_matrix(1'b0);
  localparam logic [495:0] MATRIX31 = generator_matrix(1'b1);

  function automatic logic [3:0] popcount8(input logic [7:0] bits);
    logic [1:0] pairs [4];
    logic [2:0] quads [2];
    for (int k = 0; k < 4; k++) pairs[k] = {1'b0, bits[2*k]} + {1'b0, bits[2*k+1]};
    for (int k = 0; k < 2; k++) quads[k] = {1'b0, pairs[2*k]} + {1'b0, pairs[2*k+1]};
    return {1'b0, quads[0]} + {1'b0, quads[1]};
  endfunction

  logic [30:0]          history;        // history[0] the latest bit
  logic                 selected;       // prbs31 a cycle late
  logic [15:0]          generated;
  logic [15:0]          generated7;
  logic [15:0]          generated31;
  logic [15:0]          expected7;      // each bit from the received bits before it
  logic [15:0]          expected31;
  logic                 clean;
  logic                 seeded;
  logic [RUN_WIDTH-1:0] run;
  logic                 drop;
  logic [15:0]          mismatch;
  logic [1:0][3:0]      half_errors;
  logic [4:0]           word_errors;
  logic [4:0]           low;            // low bits of the running count
  logic                 carry;
  logic [10:0]          upper_next;     // error_count[15:5] plus one
  logic                 upper_full;
  logic                 saturated;

  if (SEED_WORDS < 1 || UNLOCK_BITS < 1 || UNLOCK_BITS > 16) begin : parameter_check
    $error("SEED_WORDS must be at least 1 and UNLOCK_BITS between 1 and 16");
  end

  // PREDICTION
  always_comb begin
    logic [46:0] received;
    for (int n = 0; n < 31; n++) received[n] = history[30-n];
    received[46:31] = word;
    for (int k = 0; k < 16; k++) begin
      generated7[k]  = ^(history & MATRIX7[31*k +: 31]);
      generated31[k] = ^(history & MATRIX31[31*k +: 31]);
      expected7[k]   = received[25+k] ^ received[24+k];
      expected31[k]  = received[3+k] ^ received[k];
    end
  end

  assign generated = selected ? generated31 : generated7;
  assign clean     = selected ? word == expected31 : word == expected7;

  // An all-zero generator state predicts zeros forever, so it never seeds
  assign seeded = selected ? history[14:0] != '0 || word != '0 : word[15:9] != '0;

  // LOCK
  // Seeding loads the received bits as the generator state. Once locked the generator runs
  // free, so each received error is counted once and not again at its two taps.
  assign drop = word_errors >= 5'(UNLOCK_BITS) || selected != prbs31;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history  <= '0;
      selected <= 1'b0;
      run      <= '0;
      locked   <= 1'b0;
    end else begin
      selected <= prbs31;
      for (int k = 0; k < 16; k++) history[15-k] <= locked ? generated[k] : word[k];
      history[30:16] <= history[14:0];

      if (locked) begin
        if (drop) begin
          locked <= 1'b0;
          run    <= '0;
        end
      end else if (selected != prbs31 || !clean) begin
        run <= '0;
      end else if (run == RUN_WIDTH'(SEED_WORDS - 1)) begin
        locked <= seeded;
      end else begin
        run <= run + 1'b1;
      end
    end
  end

  // COUNT
  // The errors of a word pass a popcount of each half, their sum and the low five bits of
  // the count before they reach error_count, four cycles after the compare. A drop empties
  // every stage between the compare and the count, so the word that drops the lock is the
  // last one counted. A clear empties them too but keeps the word compared at its own edge,
  // so counting restarts with that word.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mismatch    <= '0;
      half_errors <= '0;
      word_errors <= '0;
      low         <= '0;
      carry       <= 1'b0;
    end else begin
      mismatch       <= locked && !drop ? word ^ generated : '0;
      half_errors[0] <= drop || clear ? '0 : popcount8(mismatch[7:0]);
      half_errors[1] <= drop || clear ? '0 : popcount8(mismatch[15:8]);
      word_errors    <= drop || clear ? '0 : {1'b0, half_errors[0]} + {1'b0, half_errors[1]};
      if (clear) {carry, low} <= '0;
      else       {carry, low} <= {1'b0, low} + word_errors;
    end
  end

  // A carry loads the upper bits from their increment, registered a cycle earlier. A carry
  // leaves at most 15 in the low bits, so the next comes two words later at the earliest,
  // once the increment has caught up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      upper_next  <= 11'd1;
      upper_full  <= 1'b0;
      saturated   <= 1'b0;
      error_count <= '0;
    end else begin
      upper_next <= error_count[15:5] + 11'd1;
      upper_full <= error_count[15:5] == '1;
      if (clear) begin
        saturated   <= 1'b0;
        error_count <= '0;
      end else if (saturated || (carry && upper_full)) begin
        saturated   <= 1'b1;
        error_count <= '1;
      end else begin
        error_count[4:0] <= low;
        if (carry) error_count[15:5] <= upper_next;
      end
    end
  end

endmodule
