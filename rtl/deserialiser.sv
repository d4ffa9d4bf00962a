// Pairs two demux words into one word of the word clock, the first received in the low half.
module deserialiser #(
  parameter int WIDTH = 8
) (
  input  logic               ck_div4,
  input  logic               rst4_n,
  input  logic               ck_div8,
  input  logic               rst8_n,
  input  logic [WIDTH-1:0]   data,
  output logic [2*WIDTH-1:0] word
);

  logic [WIDTH-1:0] older;
  logic [WIDTH-1:0] newer;

  // ck_div8 rises with ck_div4, so at its edge newer holds the word that came after older
  always_ff @(posedge ck_div4 or negedge rst4_n) begin
    if (!rst4_n) begin
      older <= '0;
      newer <= '0;
    end else begin
      older <= newer;
      newer <= data;
    end
  end

  always_ff @(posedge ck_div8 or negedge rst8_n) begin
    if (!rst8_n) word <= '0;
    else         word <= {newer, older};
  end

endmodule
