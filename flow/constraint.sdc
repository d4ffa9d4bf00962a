current_design naklock_logic

# CLOCKS
# Both clocks come from the divider, which raises ck_div8 with every other ck_div4 rise, so the
# waveforms share their origin and the crossings are timed as synchronous paths. The divider
# holds that skew within 150 ps (the divider alignment row), which both crossings carry here.
create_clock -name ck_div4 -period 3.2 [get_ports ck_div4]
create_clock -name ck_div8 -period 6.4 -waveform {0 3.2} [get_ports ck_div8]
set_clock_uncertainty 0.15 -from [get_clocks ck_div4] -to [get_clocks ck_div8]
set_clock_uncertainty 0.15 -from [get_clocks ck_div8] -to [get_clocks ck_div4]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DEMUX WORDS
# Output delays of the demux from its ck_div4 pin, taken from the demux bench on the schematic
# (signoff sim signoff/naklock.toml demux, --corner slow and --corner fast, each at -40 and 125 C).
# The latest is 245.49 ps (slow, -40 C, 1.71 V) and the earliest 110.08 ps (fast, -40 C, 1.89 V).
# The demux's ck_div4 pin sits on the divider's net ahead of this block's clock tree, so the
# delays count from the ck_div4 port and the tree's insertion delay adds to the hold check.
set demux_inputs [get_ports {data_in[*] edge_in[*] state_in[*] scan_in[*]}]
set_input_delay -clock ck_div4 -max 0.2455 $demux_inputs
set_input_delay -clock ck_div4 -min 0.1101 $demux_inputs

# The delays above already hold the demux's output inverter (about an inv_1) into 10 fF, so
# only its edge is given. 0.15 ns is the ss Liberty edge of inv_1 at 10 fF.
set_input_transition 0.15 $demux_inputs

# PROPORTIONAL PATH
# The loop allows prop_up and prop_dn to reach the DCO two ck_div4 cycles after the demux. Their
# flops take the vote one cycle after the demux, so the output path has one period, less 0.8 ns
# assumed (not measured) for the wire across the lane and the DCO's proportional switch and
# current node to settle.
set_output_delay -clock ck_div4 -max 0.8 [get_ports {prop_up prop_dn}]
set_output_delay -clock ck_div4 -min 0.0 [get_ports {prop_up prop_dn}]
set_load 0.02 [get_ports {prop_up prop_dn}]

# DCO CODES
set_output_delay -clock ck_div4 -max 1.0 [get_ports {band[*] fine[*]}]
set_output_delay -clock ck_div4 -min 0.0 [get_ports {band[*] fine[*]}]
set_load 0.02 [get_ports {band[*] fine[*]}]

# FRONT-END CONTROLS
set front_end_controls [get_ports {peak[*] term_trim[*] scan_sel[*] scan_offset[*] scan_offsign}]
set_output_delay -clock ck_div8 -max 2.0 $front_end_controls
set_output_delay -clock ck_div8 -min 0.0 $front_end_controls
set_load 0.02 $front_end_controls

# WORD AND REGISTER PORT
set word_outputs [get_ports {word[*] lock fail reg_rdata[*]}]
set_output_delay -clock ck_div8 -max 2.0 $word_outputs
set_output_delay -clock ck_div8 -min 0.0 $word_outputs
set_load 0.01 $word_outputs

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ck_div8 -max 2.0 $register_inputs
set_input_delay -clock ck_div8 -min 0.0 $register_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $register_inputs

# RESET
# rst_n is asynchronous to both clocks and reaches only the two reset synchronisers. Its
# assertion must land within one ck_div4 period, and its release has no hold relation.
set_max_delay 3.2 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
