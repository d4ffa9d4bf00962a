// Control and status registers on the word clock.
module registers #(
  parameter int BAND_WIDTH = 4,
  parameter int START_BAND = 8,
  parameter int BAND_MIN   = 0,
  parameter int BAND_MAX   = 15
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [4:0]            address,
  input  logic [15:0]           write_data,
  input  logic                  write,
  output logic [15:0]           read_data,

  // CONTROL
  output logic                  restart,       // one word-clock cycle
  output logic                  error_clear,   // one word-clock cycle
  output logic                  kp_enable,
  output logic                  prbs31,
  output logic [BAND_WIDTH-1:0] start_band,
  output logic [5:0]            start_fine,
  output logic [BAND_WIDTH-1:0] band_min,
  output logic [BAND_WIDTH-1:0] band_max,
  output logic [2:0]            term_trim,
  output logic [2:0]            peak,
  output logic [7:0]            ki,
  output logic [2:0]            freq_shift,
  output logic [2:0]            prop_ramp,     // votes of one sign at half rate
  output logic [7:0]            net_limit,
  output logic [2:0]            scan_sel,
  output logic [5:0]            scan_offset,
  output logic                  scan_offsign,
  output logic                  scan_start,    // one word-clock cycle
  output logic                  scan_stop,     // one word-clock cycle
  output logic [15:0]           scan_words,
  output logic [6:0]            scan_first,
  output logic [3:0]            scan_step,
  output logic [3:0]            scan_last,
  output logic [6:0]            scan_point,

  // STATUS
  input  logic                  lock,
  input  logic                  fail,
  input  logic [2:0]            step,
  input  logic [2:0]            fail_cause,
  input  logic                  prbs_locked,
  input  logic [BAND_WIDTH-1:0] band,
  input  logic [5:0]            fine,
  input  logic [15:0]           error_count,
  input  logic [15:0]           net_count,
  input  logic [15:0]           jump_count,
  input  logic [15:0]           early_count,
  input  logic [15:0]           late_count,
  input  logic [15:0]           d0_count,
  input  logic [15:0]           d180_count,
  input  logic [15:0]           integrator,    // 6.10 fixed point
  input  logic [15:0]           up_count,
  input  logic [15:0]           down_count,
  input  logic [15:0]           d0_d180_count,
  input  logic [15:0]           d180_d0_count,
  input  logic                  scan_active,
  input  logic                  scan_done,
  input  logic [7:0]            scan_position,
  input  logic [15:0]           scan_count
);

  localparam logic [4:0] CONTROL     = 5'h00;
  localparam logic [4:0] START_BAND_ADDRESS = 5'h01;
  localparam logic [4:0] START_FINE  = 5'h02;
  localparam logic [4:0] BAND_MIN_ADDRESS = 5'h03;
  localparam logic [4:0] BAND_MAX_ADDRESS = 5'h04;
  localparam logic [4:0] TERM_TRIM   = 5'h05;
  localparam logic [4:0] PEAK        = 5'h06;
  localparam logic [4:0] KI          = 5'h07;
  localparam logic [4:0] FREQ_SHIFT  = 5'h08;
  localparam logic [4:0] NET_LIMIT   = 5'h09;
  localparam logic [4:0] SCAN_SEL    = 5'h0a;
  localparam logic [4:0] SCAN_OFFSET = 5'h0b;
  localparam logic [4:0] PROP        = 5'h0c;
  localparam logic [4:0] SCAN_WORDS  = 5'h0d;
  localparam logic [4:0] SCAN_RANGE  = 5'h0e;
  localparam logic [4:0] SCAN_POINT  = 5'h0f;
  localparam logic [4:0] STATUS      = 5'h10;
  localparam logic [4:0] CODES       = 5'h11;
  localparam logic [4:0] ERRORS      = 5'h12;
  localparam logic [4:0] NET         = 5'h13;
  localparam logic [4:0] JUMPS       = 5'h14;
  localparam logic [4:0] EARLY       = 5'h15;
  localparam logic [4:0] LATE        = 5'h16;
  localparam logic [4:0] D0          = 5'h17;
  localparam logic [4:0] D180        = 5'h18;
  localparam logic [4:0] INTEGRATOR  = 5'h19;
  localparam logic [4:0] UP          = 5'h1a;
  localparam logic [4:0] DOWN        = 5'h1b;
  localparam logic [4:0] D0_D180     = 5'h1c;
  localparam logic [4:0] D180_D0     = 5'h1d;
  localparam logic [4:0] SCAN_STATUS = 5'h1e;
  localparam logic [4:0] SCAN_COUNT  = 5'h1f;

  // WRITE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart      <= 1'b0;
      error_clear  <= 1'b0;
      kp_enable    <= 1'b1;
      prbs31       <= 1'b0;
      start_band   <= BAND_WIDTH'(START_BAND);
      start_fine   <= 6'd32;
      band_min     <= BAND_WIDTH'(BAND_MIN);
      band_max     <= BAND_WIDTH'(BAND_MAX);
      term_trim    <= 3'd0;
      peak         <= 3'd0;
      ki           <= 8'd16;
      freq_shift   <= 3'd5;
      prop_ramp    <= 3'd6;
      net_limit    <= 8'd12;
      scan_sel     <= 3'd0;
      scan_offset  <= 6'd0;
      scan_offsign <= 1'b0;
      scan_start   <= 1'b0;
      scan_stop    <= 1'b0;
      scan_words   <= 16'd64;
      scan_first   <= -7'sd60;
      scan_step    <= 4'd8;
      scan_last    <= 4'd15;
      scan_point   <= '0;
    end else begin
      restart     <= write && address == CONTROL && write_data[0];
      error_clear <= write && address == CONTROL && write_data[3];
      scan_start  <= write && address == CONTROL && write_data[4];
      scan_stop   <= write && address == CONTROL && write_data[5];
      if (write) begin
        case (address)
          CONTROL: begin
            kp_enable <= write_data[1];
            prbs31    <= write_data[2];
          end
          START_BAND_ADDRESS: start_band <= write_data[BAND_WIDTH-1:0];
          START_FINE:         start_fine <= write_data[5:0];
          BAND_MIN_ADDRESS:   band_min   <= write_data[BAND_WIDTH-1:0];
          BAND_MAX_ADDRESS:   band_max   <= write_data[BAND_WIDTH-1:0];
          TERM_TRIM:          term_trim  <= write_data[2:0];
          PEAK:               peak       <= write_data[2:0];
          KI:                 ki         <= write_data[7:0];
          FREQ_SHIFT:         freq_shift <= write_data[2:0];
          PROP:               prop_ramp  <= write_data[2:0];
          NET_LIMIT:          net_limit  <= write_data[7:0];
          SCAN_SEL:           scan_sel   <= write_data[2:0];
          SCAN_OFFSET: begin
            scan_offset  <= write_data[5:0];
            scan_offsign <= write_data[6];
          end
          SCAN_WORDS: scan_words <= write_data;
          SCAN_RANGE: begin
            scan_first <= write_data[6:0];
            scan_step  <= write_data[11:8];
            scan_last  <= write_data[15:12];
          end
          SCAN_POINT: scan_point <= write_data[6:0];
          default: ;
        endcase
      end
    end
  end

  // READ
  // Combinational from the address, so read_data follows reg_addr in the same cycle.
  always_comb begin
    read_data = '0;
    case (address)
      CONTROL:            read_data = {12'd0, 1'b0, prbs31, kp_enable, 1'b0};
      START_BAND_ADDRESS: read_data = 16'(start_band);
      START_FINE:         read_data = {10'd0, start_fine};
      BAND_MIN_ADDRESS:   read_data = 16'(band_min);
      BAND_MAX_ADDRESS:   read_data = 16'(band_max);
      TERM_TRIM:          read_data = {13'd0, term_trim};
      PEAK:               read_data = {13'd0, peak};
      KI:                 read_data = {8'd0, ki};
      FREQ_SHIFT:         read_data = {13'd0, freq_shift};
      PROP:               read_data = {13'd0, prop_ramp};
      NET_LIMIT:          read_data = {8'd0, net_limit};
      SCAN_SEL:           read_data = {13'd0, scan_sel};
      SCAN_OFFSET:        read_data = {9'd0, scan_offsign, scan_offset};
      SCAN_WORDS:         read_data = scan_words;
      SCAN_RANGE:         read_data = {scan_last, scan_step, 1'b0, scan_first};
      SCAN_POINT:         read_data = {9'd0, scan_point};
      STATUS:             read_data = {7'd0, prbs_locked, fail_cause, step, fail, lock};
      CODES:              read_data = {4'd0, 4'(band), 2'd0, fine};
      ERRORS:             read_data = error_count;
      NET:                read_data = net_count;
      JUMPS:              read_data = jump_count;
      EARLY:              read_data = early_count;
      LATE:               read_data = late_count;
      D0:                 read_data = d0_count;
      D180:               read_data = d180_count;
      INTEGRATOR:         read_data = integrator;
      UP:                 read_data = up_count;
      DOWN:               read_data = down_count;
      D0_D180:            read_data = d0_d180_count;
      D180_D0:            read_data = d180_d0_count;
      SCAN_STATUS:        read_data = {scan_position, 6'd0, scan_done, scan_active};
      SCAN_COUNT:         read_data = scan_count;
      default:            read_data = '0;
    endcase
  end

endmodule
