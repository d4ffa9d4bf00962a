// Logic of the naklock receiver slice: deserialiser, loops, training, PRBS checker, eye scan and registers.
module naklock_logic #(
  parameter int BAND_WIDTH = 4,
  parameter int START_BAND = 7,    // reset of start_band, the band nearest 625 MHz at typical
  parameter int BAND_MIN   = 0,    // reset of band_min, under 560 MHz at fine 0 with prop_dn at every corner
  parameter int BAND_MAX   = 13    // reset of band_max, under 1.25 GHz at fine 63 with prop_up at every corner
) (
  input  logic                  ck_div4,
  input  logic                  ck_div8,
  input  logic                  rst_n,
  input  logic [7:0]            data_in,
  input  logic [7:0]            edge_in,
  input  logic [15:0]           state_in,
  input  logic [3:0]            scan_in,
  output logic [BAND_WIDTH-1:0] band,
  output logic [5:0]            fine,
  output logic                  prop_up,
  output logic                  prop_dn,
  output logic [2:0]            peak,
  output logic [2:0]            term_trim,
  output logic [2:0]            scan_sel,
  output logic [5:0]            scan_offset,
  output logic                  scan_offsign,
  output logic                  scan_cap,
  output logic [15:0]           word,
  output logic                  lock,
  output logic                  fail,
  input  logic [4:0]            reg_addr,
  input  logic [15:0]           reg_wdata,
  input  logic                  reg_write,
  output logic [15:0]           reg_rdata
);

  logic rst4_n;
  logic rst8_n;

  logic [7:0]  data_q;
  logic [15:0] state_q;
  logic [3:0]  scan_q;

  logic                  early;
  logic                  late;
  logic                  early_next;
  logic                  late_next;
  logic signed [15:0]    net_count;
  logic [11:0]           net_magnitude;
  logic [15:0]           jump_count;
  logic [15:0]           up_count;
  logic [15:0]           down_count;
  logic [15:0]           d0_count;
  logic [15:0]           d180_count;
  logic [15:0]           d0_d180_count;
  logic [15:0]           d180_d0_count;
  logic [15:0]           early_count;
  logic [15:0]           late_count;
  logic                  clear;
  logic                  window_end;
  logic                  load;
  logic                  load_integrator;
  logic [5:0]            load_fine;
  logic                  freq_update;
  logic                  phase_enable;
  logic                  prop_enable;
  logic                  rail_high;
  logic                  rail_low;
  logic                  freq_done;
  logic [17:0]           integrator;
  logic                  train_lock;
  logic                  train_fail;
  logic [2:0]            step;
  logic [2:0]            fail_cause;

  logic                  restart;
  logic                  error_clear;
  logic                  kp_enable;
  logic                  prbs31;
  logic [BAND_WIDTH-1:0] start_band;
  logic [5:0]            start_fine;
  logic [BAND_WIDTH-1:0] band_min;
  logic [BAND_WIDTH-1:0] band_max;
  logic [7:0]            ki;
  logic [2:0]            freq_shift;
  logic [2:0]            prop_ramp;
  logic [7:0]            net_limit;
  logic                  prbs_locked;
  logic [15:0]           error_count;

  logic [2:0]            step_q;
  logic [2:0]            fail_cause_q;
  logic [BAND_WIDTH-1:0] band_q;
  logic [5:0]            fine_q;
  logic [15:0]           net_q;
  logic [15:0]           jump_q;
  logic [15:0]           early_q;
  logic [15:0]           late_q;
  logic [15:0]           d0_q;
  logic [15:0]           d180_q;
  logic [15:0]           integrator_q;
  logic [15:0]           up_q;
  logic [15:0]           down_q;
  logic [15:0]           d0_d180_q;
  logic [15:0]           d180_d0_q;

  logic [2:0]            manual_sel;
  logic [5:0]            manual_offset;
  logic                  manual_offsign;
  logic                  scan_start;
  logic                  scan_stop;
  logic                  scan_next;
  logic [15:0]           scan_words;
  logic [6:0]            scan_first;
  logic [3:0]            scan_step;
  logic [3:0]            scan_last;
  logic                  scan_active;
  logic                  scan_done;
  logic [7:0]            scan_position;
  logic [7:0]            scan_count;
  logic                  scan_ready;
  logic [7:0]            scan_word;
  logic [2:0]            sweep_sel;
  logic [5:0]            sweep_offset;
  logic                  sweep_offsign;

  logic unused_integrator;
  assign unused_integrator = ^integrator[1:0];

  // The DCO runs on the reset start band until training first clamps it, so the resets must nest
  if (BAND_MAX >= (1 << BAND_WIDTH) || BAND_MIN > START_BAND || START_BAND > BAND_MAX) begin : band_reset_check
    $error("band resets must satisfy BAND_MIN <= START_BAND <= BAND_MAX < 2**BAND_WIDTH");
  end

  // RESETS
  reset_sync reset_div4 (.clk(ck_div4), .rst_n(rst_n), .rst_n_sync(rst4_n));
  reset_sync reset_div8 (.clk(ck_div8), .rst_n(rst_n), .rst_n_sync(rst8_n));

  // DEMUX WORD
  always_ff @(posedge ck_div4 or negedge rst4_n) begin
    if (!rst4_n) begin
      data_q  <= '0;
      state_q <= '0;
      scan_q  <= '0;
    end else begin
      data_q  <= data_in;
      state_q <= state_in;
      scan_q  <= scan_in;
    end
  end

  // DEMUX CLOCK DOMAIN
  // The votes take the word at the pins, a cycle ahead of data_q, for the proportional path.
  // The window counts are 12 bits and the net count 13, extended to 16 for the registers.
  bang_bang votes (
    .clk(ck_div4), .rst_n(rst4_n), .data(data_in), .edges(edge_in),
    .early_next(early_next), .late_next(late_next), .early(early), .late(late)
  );

  rotation_detector rotation (
    .clk(ck_div4), .rst_n(rst4_n), .clear(clear), .window_end(window_end), .states(state_q),
    .net_count(net_count), .net_magnitude(net_magnitude), .up_count(up_count), .down_count(down_count),
    .jump_count(jump_count)
  );

  activity_monitor activity (
    .clk(ck_div4), .rst_n(rst4_n), .clear(clear), .window_end(window_end), .data(data_q),
    .d0_count(d0_count), .d180_count(d180_count), .d0_d180_count(d0_d180_count), .d180_d0_count(d180_d0_count)
  );

  training #(.BAND_WIDTH(BAND_WIDTH), .START_BAND(START_BAND)) sequencer (
    .clk(ck_div4), .rst_n(rst4_n), .restart(restart),
    .start_band(start_band), .start_fine(start_fine), .band_min(band_min), .band_max(band_max),
    .net_limit(net_limit), .kp_enable(kp_enable),
    .net_negative(net_count[12]), .net_magnitude(net_magnitude), .jump_count(jump_count[11:0]),
    .d0_count(d0_count[11:0]),
    .d180_count(d180_count[11:0]), .d0_d180_count(d0_d180_count[11:0]), .d180_d0_count(d180_d0_count[11:0]),
    .early(early), .late(late), .rail_high(rail_high), .rail_low(rail_low), .freq_done(freq_done),
    .clear(clear), .window_end(window_end), .band(band), .load(load),
    .load_integrator(load_integrator), .load_fine(load_fine),
    .freq_update(freq_update), .phase_enable(phase_enable), .prop_enable(prop_enable),
    .lock(train_lock), .fail(train_fail), .step(step), .fail_cause(fail_cause),
    .early_count(early_count), .late_count(late_count)
  );

  loop_filter filter (
    .clk(ck_div4), .rst_n(rst4_n), .load(load), .load_integrator(load_integrator), .load_fine(load_fine),
    .freq_update(freq_update), .net_negative(net_count[12]), .net_magnitude(net_magnitude),
    .freq_shift(freq_shift),
    .phase_enable(phase_enable), .prop_enable(prop_enable), .prop_ramp(prop_ramp),
    .early_next(early_next), .late_next(late_next), .ki(ki),
    .fine(fine), .prop_up(prop_up), .prop_dn(prop_dn), .rail_high(rail_high), .rail_low(rail_low),
    .freq_done(freq_done), .integrator(integrator)
  );

  // WORD CLOCK DOMAIN
  // ck_div8 rises with ck_div4, so the crossings below are timed as synchronous paths.
  deserialiser deserialise (
    .ck_div4(ck_div4), .rst4_n(rst4_n), .ck_div8(ck_div8), .rst8_n(rst8_n), .data(data_q), .word(word)
  );

  prbs_checker prbs (
    .clk(ck_div8), .rst_n(rst8_n), .prbs31(prbs31), .clear(error_clear), .word(word),
    .locked(prbs_locked), .error_count(error_count)
  );

  // EYE SCAN
  // The scan bits are paired like the data, so the sequencer compares two demux words a cycle.
  deserialiser #(.WIDTH(4)) scan_pairs (
    .ck_div4(ck_div4), .rst4_n(rst4_n), .ck_div8(ck_div8), .rst8_n(rst8_n), .data(scan_q), .word(scan_word)
  );

  eye_scan sweep (
    .clk(ck_div8), .rst_n(rst8_n), .start(scan_start), .stop(scan_stop), .next(scan_next),
    .words(scan_words), .first_code(scan_first), .code_step(scan_step), .last_index(scan_last),
    .data(word), .scan(scan_word), .count(scan_count), .ready(scan_ready),
    .active(scan_active), .done(scan_done), .point(scan_position),
    .scan_sel(sweep_sel), .scan_offset(sweep_offset), .scan_offsign(sweep_offsign)
  );

  // The sequencer owns the scan sampler while it runs, and the registers set it otherwise.
  // The capture mux retimes the scan bit on ck4 for phases 6, 7, 0 and 1 and on ck0 for the
  // rest, which keeps the retiming 0.6 to 1.2 ns behind the sample at 625 MHz.
  always_ff @(posedge ck_div8 or negedge rst8_n) begin
    if (!rst8_n) begin
      scan_sel     <= '0;
      scan_offset  <= '0;
      scan_offsign <= 1'b0;
      scan_cap     <= 1'b1;
    end else begin
      scan_sel     <= scan_active ? sweep_sel : manual_sel;
      scan_offset  <= scan_active ? sweep_offset : manual_offset;
      scan_offsign <= scan_active ? sweep_offsign : manual_offsign;
      scan_cap     <= scan_active ? sweep_sel[2] == sweep_sel[1] : manual_sel[2] == manual_sel[1];
    end
  end

  always_ff @(posedge ck_div8 or negedge rst8_n) begin
    if (!rst8_n) begin
      lock         <= 1'b0;
      fail         <= 1'b0;
      step_q       <= '0;
      fail_cause_q <= '0;
      band_q       <= '0;
      fine_q       <= '0;
      net_q        <= '0;
      jump_q       <= '0;
      early_q      <= '0;
      late_q       <= '0;
      d0_q         <= '0;
      d180_q       <= '0;
      integrator_q <= '0;
      up_q         <= '0;
      down_q       <= '0;
      d0_d180_q       <= '0;
      d180_d0_q       <= '0;
    end else begin
      lock         <= train_lock;
      fail         <= train_fail;
      step_q       <= step;
      fail_cause_q <= fail_cause;
      band_q       <= band;
      fine_q       <= fine;
      net_q        <= net_count;
      jump_q       <= jump_count;
      early_q      <= early_count;
      late_q       <= late_count;
      d0_q         <= d0_count;
      d180_q       <= d180_count;
      integrator_q <= integrator[17:2];
      up_q         <= up_count;
      down_q       <= down_count;
      d0_d180_q       <= d0_d180_count;
      d180_d0_q       <= d180_d0_count;
    end
  end

  registers #(
    .BAND_WIDTH(BAND_WIDTH), .START_BAND(START_BAND), .BAND_MIN(BAND_MIN), .BAND_MAX(BAND_MAX)
  ) control (
    .clk(ck_div8), .rst_n(rst8_n), .address(reg_addr), .write_data(reg_wdata), .write(reg_write),
    .read_data(reg_rdata),
    .restart(restart), .error_clear(error_clear), .kp_enable(kp_enable), .prbs31(prbs31),
    .start_band(start_band), .start_fine(start_fine), .band_min(band_min), .band_max(band_max),
    .term_trim(term_trim), .peak(peak), .ki(ki), .freq_shift(freq_shift), .prop_ramp(prop_ramp),
    .net_limit(net_limit),
    .scan_sel(manual_sel), .scan_offset(manual_offset), .scan_offsign(manual_offsign),
    .scan_start(scan_start), .scan_stop(scan_stop), .scan_words(scan_words), .scan_first(scan_first),
    .scan_next(scan_next), .scan_step(scan_step), .scan_last(scan_last),
    .lock(lock), .fail(fail), .step(step_q), .fail_cause(fail_cause_q), .prbs_locked(prbs_locked),
    .band(band_q), .fine(fine_q), .error_count(error_count), .net_count(net_q), .jump_count(jump_q),
    .early_count(early_q), .late_count(late_q), .d0_count(d0_q), .d180_count(d180_q),
    .integrator(integrator_q), .up_count(up_q), .down_count(down_q),
    .d0_d180_count(d0_d180_q), .d180_d0_count(d180_d0_q),
    .scan_active(scan_active), .scan_done(scan_done), .scan_ready(scan_ready),
    .scan_position(scan_position), .scan_count(scan_count)
  );

endmodule
