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
  output logic                  scan_next,     // one word-clock cycle
  output logic [15:0]           scan_words,
  output logic [6:0]            scan_first,
  output logic [3:0]            scan_step,
  output logic [3:0]            scan_last,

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
  input  logic                  scan_ready,
  input  logic [7:0]            scan_position,
  input  logic [7:0]            scan_count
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

  logic [31:0] read_select;         // one-hot read address
  logic [15:0] write_data_q;
  logic [31:0] written;             // one-hot write strobe by address
  logic [15:0] values [32];
  logic [15:0] selected;

  // PORT
  // The port is registered with its address decoded, because the decode and the load enables
  // of every register do not fit behind the port's input delay at the slow corner, so reads
  // are taken and writes land a cycle later. Only the restart strobe is decoded at the port,
  // so training restarts within a word clock of the write.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_select  <= '0;
      write_data_q <= '0;
      written      <= '0;
    end else begin
      read_select  <= 32'(1) << address;
      write_data_q <= write_data;
      written      <= write ? 32'(1) << address : '0;
    end
  end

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
      scan_next    <= 1'b0;
      scan_words   <= 16'd64;
      scan_first   <= -7'sd60;
      scan_step    <= 4'd8;
      scan_last    <= 4'd15;
    end else begin
      restart     <= write && address == CONTROL && write_data[0];
      error_clear <= written[CONTROL] && write_data_q[3];
      scan_start  <= written[CONTROL] && write_data_q[4];
      scan_stop   <= written[CONTROL] && write_data_q[5];
      scan_next   <= written[SCAN_COUNT];
      if (written[CONTROL]) begin
        kp_enable <= write_data_q[1];
        prbs31    <= write_data_q[2];
      end
      if (written[START_BAND_ADDRESS]) start_band <= write_data_q[BAND_WIDTH-1:0];
      if (written[START_FINE])         start_fine <= write_data_q[5:0];
      if (written[BAND_MIN_ADDRESS])   band_min   <= write_data_q[BAND_WIDTH-1:0];
      if (written[BAND_MAX_ADDRESS])   band_max   <= write_data_q[BAND_WIDTH-1:0];
      if (written[TERM_TRIM])          term_trim  <= write_data_q[2:0];
      if (written[PEAK])               peak       <= write_data_q[2:0];
      if (written[KI])                 ki         <= write_data_q[7:0];
      if (written[FREQ_SHIFT])         freq_shift <= write_data_q[2:0];
      if (written[PROP])               prop_ramp  <= write_data_q[2:0];
      if (written[NET_LIMIT])          net_limit  <= write_data_q[7:0];
      if (written[SCAN_SEL])           scan_sel   <= write_data_q[2:0];
      if (written[SCAN_OFFSET]) begin
        scan_offset  <= write_data_q[5:0];
        scan_offsign <= write_data_q[6];
      end
      if (written[SCAN_WORDS]) scan_words <= write_data_q;
      if (written[SCAN_RANGE]) begin
        scan_first <= write_data_q[6:0];
        scan_step  <= write_data_q[11:8];
        scan_last  <= write_data_q[15:12];
      end
    end
  end

  // READ
  // The address is decoded at the port, so the read is a one-hot AND-OR of the registers.
  always_comb begin
    for (int k = 0; k < 32; k++) values[k] = '0;
    values[CONTROL]            = {12'd0, 1'b0, prbs31, kp_enable, 1'b0};
    values[START_BAND_ADDRESS] = 16'(start_band);
    values[START_FINE]         = {10'd0, start_fine};
    values[BAND_MIN_ADDRESS]   = 16'(band_min);
    values[BAND_MAX_ADDRESS]   = 16'(band_max);
    values[TERM_TRIM]          = {13'd0, term_trim};
    values[PEAK]               = {13'd0, peak};
    values[KI]                 = {8'd0, ki};
    values[FREQ_SHIFT]         = {13'd0, freq_shift};
    values[PROP]               = {13'd0, prop_ramp};
    values[NET_LIMIT]          = {8'd0, net_limit};
    values[SCAN_SEL]           = {13'd0, scan_sel};
    values[SCAN_OFFSET]        = {9'd0, scan_offsign, scan_offset};
    values[SCAN_WORDS]         = scan_words;
    values[SCAN_RANGE]         = {scan_last, scan_step, 1'b0, scan_first};
    values[STATUS]             = {7'd0, prbs_locked, fail_cause, step, fail, lock};
    values[CODES]              = {4'd0, 4'(band), 2'd0, fine};
    values[ERRORS]             = error_count;
    values[NET]                = net_count;
    values[JUMPS]              = jump_count;
    values[EARLY]              = early_count;
    values[LATE]               = late_count;
    values[D0]                 = d0_count;
    values[D180]               = d180_count;
    values[INTEGRATOR]         = integrator;
    values[UP]                 = up_count;
    values[DOWN]               = down_count;
    values[D0_D180]            = d0_d180_count;
    values[D180_D0]            = d180_d0_count;
    values[SCAN_STATUS]        = {scan_position, 5'd0, scan_ready, scan_done, scan_active};
    values[SCAN_COUNT]         = {8'd0, scan_count};
  end

  always_comb begin
    selected = '0;
    for (int k = 0; k < 32; k++) selected = selected | (values[k] & {16{read_select[k]}});
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) read_data <= '0;
    else        read_data <= selected;
  end

endmodule
