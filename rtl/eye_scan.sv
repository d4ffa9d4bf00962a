// Eye-scan sequencer: steps the scan sampler through phase and offset and counts its mismatches with the data.
module eye_scan #(
  parameter int COUNT_WIDTH  = 8,    // saturating count a point
  parameter int SETTLE_WORDS = 8     // words skipped after every step
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,          // restarts from the first point
  input  logic                   stop,
  input  logic [15:0]            words,          // demux words a point, 0 for 65,536
  input  logic [6:0]             first_code,     // two's complement
  input  logic [3:0]             code_step,
  input  logic [3:0]             last_index,     // offset points minus one
  input  logic [7:0]             data,
  input  logic [3:0]             scan,
  input  logic [6:0]             read_point,
  output logic [COUNT_WIDTH-1:0] read_count,
  output logic                   active,
  output logic                   done,
  output logic [7:0]             point,          // {offset index, phase}, the point count once done
  output logic [2:0]             scan_sel,
  output logic [5:0]             scan_offset,
  output logic                   scan_offsign
);

  localparam int POINTS = 128;
  localparam logic [COUNT_WIDTH-1:0] FULL = '1;

  logic signed [7:0]      code;
  logic [3:0]             settle;
  logic [15:0]            remaining;
  logic [COUNT_WIDTH-1:0] errors;
  logic [COUNT_WIDTH:0]   error_sum;
  logic [COUNT_WIDTH-1:0] errors_next;
  logic [2:0]             mismatches;
  logic [COUNT_WIDTH-1:0] counts [POINTS];
  logic signed [7:0]      first_clamped;
  logic signed [8:0]      code_sum;
  logic signed [7:0]      code_next;
  logic                   point_end;

  if (SETTLE_WORDS < 1 || SETTLE_WORDS > 16) begin : settle_check
    $error("SETTLE_WORDS must lie between 1 and 16");
  end

  // SCAN TO DATA
  // scan[j] is sampled k quarter UI after data[2j] for scan_sel k from 0 to 5. The capture mux
  // retimes phases 6 and 7 on ck4, which takes their samples a DCO period earlier, to 0.5 and
  // 0.25 UI before data[2j]. Each scan bit is compared with the data bit whose sample is
  // nearest, so phases 6, 7, 0, 1 and 2 go with D0 (data[2j]) and 3, 4 and 5 with D180
  // (data[2j+1]). The two edge phases, 2 and 6, both stay with D0.
  always_comb begin
    logic odd;
    odd        = scan_sel == 3'd3 || scan_sel == 3'd4 || scan_sel == 3'd5;
    mismatches = '0;
    for (int j = 0; j < 4; j++) begin
      if (scan[j] != data[2*j + int'(odd)]) mismatches = mismatches + 3'd1;
    end
  end

  assign error_sum   = {1'b0, errors} + (COUNT_WIDTH+1)'(mismatches);
  assign errors_next = error_sum[COUNT_WIDTH] ? FULL : error_sum[COUNT_WIDTH-1:0];

  // OFFSET CODES
  // The DAC has 63 codes of each sign, so -64 and any step past the ends are held at 63.
  assign first_clamped = first_code == 7'h40 ? -8'sd63 : 8'(signed'(first_code));
  assign code_sum      = 9'(code) + 9'(signed'({4'd0, code_step}));
  assign code_next     = code_sum > 9'sd63 ? 8'sd63 : code_sum < -9'sd63 ? -8'sd63 : code_sum[7:0];

  assign scan_sel     = point[2:0];
  assign scan_offsign = code < 0;
  assign scan_offset  = code < 0 ? 6'(-code) : code[5:0];

  // SEQUENCE
  assign point_end = active && settle == '0 && remaining == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active    <= 1'b0;
      done      <= 1'b0;
      point     <= '0;
      code      <= '0;
      settle    <= '0;
      remaining <= '0;
      errors    <= '0;
    end else if (stop) begin
      active <= 1'b0;
    end else if (start) begin
      active    <= 1'b1;
      done      <= 1'b0;
      point     <= '0;
      code      <= first_clamped;
      settle    <= 4'(SETTLE_WORDS - 1);
      remaining <= words - 16'd1;
      errors    <= '0;
    end else if (active) begin
      if (settle != '0) begin
        settle <= settle - 4'd1;
      end else if (remaining != '0) begin
        remaining <= remaining - 16'd1;
        errors    <= errors_next;
      end else begin
        point     <= point + 8'd1;
        settle    <= 4'(SETTLE_WORDS - 1);
        remaining <= words - 16'd1;
        errors    <= '0;
        if (point[2:0] == 3'd7) begin
          code <= code_next;
          if (point[6:3] == last_index) begin
            active <= 1'b0;
            done   <= 1'b1;
          end
        end
      end
    end
  end

  // COUNT MAP
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < POINTS; k++) counts[k] <= '0;
    end else if (point_end && !stop && !start) begin
      counts[point[6:0]] <= errors_next;
    end
  end

  assign read_count = counts[read_point];

endmodule
