// Eye-scan sequencer: steps the scan sampler through phase and offset and counts its mismatches with the data at each point.
module eye_scan #(
  parameter int COUNT_WIDTH  = 8,    // saturating count a point
  parameter int SETTLE_WORDS = 8     // demux words skipped after every step, even
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,          // restarts from the first point
  input  logic                   stop,
  input  logic                   next,           // releases a held point
  input  logic [15:0]            words,          // demux words a point, 0 for 65,536
  input  logic [6:0]             first_code,     // two's complement
  input  logic [3:0]             code_step,
  input  logic [3:0]             last_index,     // offset points minus one
  input  logic [15:0]            data,           // two demux words, the earlier in [7:0]
  input  logic [7:0]             scan,           // their scan bits, the earlier in [3:0]
  output logic [COUNT_WIDTH-1:0] count,
  output logic                   ready,          // count final, point held until next
  output logic                   active,
  output logic                   done,
  output logic [7:0]             point,          // {offset index, phase}, the point count once done
  output logic [2:0]             scan_sel,
  output logic [5:0]             scan_offset,
  output logic                   scan_offsign
);

  localparam logic [COUNT_WIDTH-1:0] FULL = '1;
  localparam logic [3:0] SETTLE = 4'(SETTLE_WORDS / 2);

  logic                   release_point;
  logic [3:0]             settle;         // word-clock cycles left to skip
  logic                   settling;       // settle is not zero, or the sequencer is idle
  logic [7:0]             remaining_low;  // demux words left to count, low byte
  logic [7:0]             remaining_high;
  logic [7:0]             high_less;      // remaining_high minus one
  logic                   high_zero;
  logic                   single;         // only the earlier demux word is left
  logic                   last;           // one or two demux words are left
  logic                   counting;
  logic                   odd;            // the phase goes with D180
  logic                   late;           // the phase goes with the next D0
  logic                   scan_last;      // scan[7] of the cycle before
  logic [7:0]             scan_aligned;
  logic [7:0]             differ;         // scan bits that differ from their data bits
  logic [3:0]             mismatches;
  logic [1:0]             counted;        // differ, then mismatches, holds counted words
  logic [2:0]             closing;        // the point's last words are in differ, mismatches, low
  logic [3:0]             low;            // low bits of the running count
  logic                   carry;
  logic [COUNT_WIDTH-5:0] upper_next;     // count[COUNT_WIDTH-1:4] plus one
  logic                   upper_full;
  logic                   saturated;
  logic signed [7:0]      code;
  logic signed [7:0]      first_clamped;
  logic signed [8:0]      code_sum;
  logic signed [7:0]      code_after;     // the next row's code
  logic [5:0]             offset_after;
  logic                   offsign_after;
  logic [5:0]             first_offset;
  logic                   first_offsign;

  if (SETTLE_WORDS < 4 || SETTLE_WORDS > 30 || SETTLE_WORDS % 2 != 0) begin : settle_check
    $error("SETTLE_WORDS must be even and lie between 4 and 30");
  end

  if (COUNT_WIDTH < 5) begin : count_check
    $error("COUNT_WIDTH must be at least 5");
  end

  function automatic logic [3:0] popcount8(input logic [7:0] bits);
    logic [1:0] pairs [4];
    logic [2:0] quads [2];
    for (int k = 0; k < 4; k++) pairs[k] = {1'b0, bits[2*k]} + {1'b0, bits[2*k+1]};
    for (int k = 0; k < 2; k++) quads[k] = {1'b0, pairs[2*k]} + {1'b0, pairs[2*k+1]};
    return {1'b0, quads[0]} + {1'b0, quads[1]};
  endfunction

  assign scan_sel      = point[2:0];
  assign release_point = ready && next;
  assign counting      = !ready && closing == '0 && !settling;

  // OFFSET CODES
  // The DAC has 63 codes of each sign, so -64 and any step past the top are held at 63. The
  // first code and the next row's code are turned into sign and magnitude a cycle ahead, and
  // a start or a step only loads them. The start strobe is itself a register a cycle behind
  // its write, and a row takes eight points, so both have caught up when they are loaded.
  assign first_clamped = first_code == 7'h40 ? -8'sd63 : 8'(signed'(first_code));
  assign code_sum      = 9'(code) + 9'(signed'({4'd0, code_step}));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_offset  <= '0;
      first_offsign <= 1'b0;
      code_after    <= '0;
      offset_after  <= '0;
      offsign_after <= 1'b0;
    end else begin
      first_offsign <= first_clamped < 0;
      first_offset  <= first_clamped < 0 ? 6'(-first_clamped) : first_clamped[5:0];
      code_after    <= code_sum > 9'sd63 ? 8'sd63 : code_sum[7:0];
      offsign_after <= code_after < 0;
      offset_after  <= code_after < 0 ? 6'(-code_after) : code_after[5:0];
    end
  end

  // SEQUENCE
  // At the end of a point the sequencer holds it with ready set until next, so one count
  // register serves every point. The word count and the count are reloaded and cleared while
  // the sequencer settles, which keeps start and next off most of its registers.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active       <= 1'b0;
      done         <= 1'b0;
      ready        <= 1'b0;
      point        <= '0;
      code         <= '0;
      scan_offset  <= '0;
      scan_offsign <= 1'b0;
      settle       <= '0;
      settling     <= 1'b1;
    end else if (stop) begin
      active   <= 1'b0;
      ready    <= 1'b0;
      settling <= 1'b1;
    end else if (start) begin
      active       <= 1'b1;
      done         <= 1'b0;
      ready        <= 1'b0;
      point        <= '0;
      code         <= first_clamped;
      scan_offset  <= first_offset;
      scan_offsign <= first_offsign;
      settle       <= SETTLE;
      settling     <= 1'b1;
    end else if (release_point) begin
      ready    <= 1'b0;
      point    <= point + 8'd1;
      settle   <= SETTLE;
      settling <= 1'b1;
      if (point[2:0] == 3'd7) begin
        code         <= code_after;
        scan_offset  <= offset_after;
        scan_offsign <= offsign_after;
        if (point[6:3] == last_index) begin
          active <= 1'b0;
          done   <= 1'b1;
        end
      end
    end else begin
      if (closing[2]) ready <= 1'b1;
      if (settling && active) begin
        settle   <= settle - 4'd1;
        settling <= settle != 4'd1;
      end
    end
  end

  // The word count steps its low byte by two and borrows from the high byte's decrement,
  // registered a cycle earlier. The settling takes two cycles or more and borrows come 128
  // cycles apart, so the decrement has always caught up, and the high byte's flag is only
  // read when the low byte reaches 3 or 4.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining_low  <= '0;
      remaining_high <= '0;
      high_less      <= '0;
      high_zero      <= 1'b0;
      single         <= 1'b0;
      last           <= 1'b0;
      counted        <= '0;
      closing        <= '0;
    end else begin
      counted <= {counted[0], counting && !stop && !start};
      closing <= stop || start ? '0 : {closing[1:0], counting && last};
      high_less <= remaining_high - 8'd1;
      high_zero <= remaining_high == '0;
      if (settling) begin
        remaining_low  <= words[7:0];
        remaining_high <= words[15:8];
        single         <= words == 16'd1;
        last           <= words == 16'd1 || words == 16'd2;
      end else if (counting) begin
        remaining_low <= remaining_low - 8'd2;
        if (remaining_low[7:1] == '0) remaining_high <= high_less;
        single <= high_zero && remaining_low == 8'd3;
        last   <= high_zero && (remaining_low == 8'd3 || remaining_low == 8'd4);
      end
    end
  end

  // SCAN TO DATA
  // The phase mux delays ck_scan by about 0.36 UI (290 ps at typical), so each scan bit is
  // compared with the data bit nearest its delayed sample: phases 6, 7 and 0 with D0 (data[2j]),
  // 1 to 4 with D180 (data[2j+1]) and 5 with the next D0 (data[2j+2]). Phases 6 and 7 are
  // retimed on ck4, which takes them from the slot before. Phase 5 of the last slot reaches into
  // the next pair, so at phase 5 scan[7] is held a cycle and the scan bits shift up by one.
  assign odd  = scan_sel != 3'd0 && scan_sel <= 3'd4;
  assign late = scan_sel == 3'd5;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) scan_last <= 1'b0;
    else        scan_last <= scan[7];
  end

  assign scan_aligned = late ? {scan[6:0], scan_last} : scan;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      differ <= '0;
    end else begin
      for (int half = 0; half < 2; half++) begin
        for (int j = 0; j < 4; j++) begin
          differ[4*half + j] <= (half == 0 || !single) && scan_aligned[4*half + j] != data[8*half + 2*j + int'(odd)];
        end
      end
    end
  end

  // COUNT
  // A point's mismatches pass the low four bits of the count before they reach count, so
  // ready rises with the last of them. A carry loads the upper bits from their increment,
  // registered a cycle earlier. A carry leaves at most 7 in the low bits, so the next comes
  // two cycles later at the earliest, once the increment has caught up.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mismatches <= '0;
      low        <= '0;
      carry      <= 1'b0;
      upper_next <= '0;
      upper_full <= 1'b0;
      saturated  <= 1'b0;
      count      <= '0;
    end else begin
      mismatches <= popcount8(differ);
      upper_next <= count[COUNT_WIDTH-1:4] + 1'b1;
      upper_full <= count[COUNT_WIDTH-1:4] == '1;
      if (settling) begin
        low       <= '0;
        carry     <= 1'b0;
        saturated <= 1'b0;
        count     <= '0;
      end else begin
        if (counted[1]) {carry, low} <= {1'b0, low} + {1'b0, mismatches};
        else            carry <= 1'b0;
        if (saturated || (carry && upper_full)) begin
          saturated <= 1'b1;
          count     <= FULL;
        end else begin
          count[3:0] <= low;
          if (carry) count[COUNT_WIDTH-1:4] <= upper_next;
        end
      end
    end
  end

endmodule
