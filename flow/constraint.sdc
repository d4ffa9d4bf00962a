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

# PROPORTIONAL PATH AND DCO CODES
# The DCO samples none of these outputs, and each is changed next by its own flop one period after
# its launch, so the clock tree's latency cancels. Each must settle within that period less 0.8 ns
# for prop_up and prop_dn and 1.0 ns for band and fine, assumed (not measured) for the wire across
# the lane and the DCO's switches and current nodes. Their flops take the vote two ck_div4 cycles
# after the demux word.
set dco_controls [get_ports {prop_up prop_dn band[*] fine[*]}]
set_max_delay 2.4 -ignore_clock_latency -from [get_clocks ck_div4] -to [get_ports {prop_up prop_dn}]
set_max_delay 2.2 -ignore_clock_latency -from [get_clocks ck_div4] -to [get_ports {band[*] fine[*]}]
set_min_delay 0.0 -ignore_clock_latency -from [get_clocks ck_div4] -to $dco_controls
set_load 0.02 $dco_controls

# FRONT-END CONTROLS
set front_end_controls [get_ports {peak[*] term_trim[*]}]
set_output_delay -clock ck_div8 -max 2.0 $front_end_controls
set_output_delay -clock ck_div8 -min 0.0 $front_end_controls
set_load 0.02 $front_end_controls

# SCAN CONTROLS
set scan_controls [get_ports {scan_sel[*] scan_offset[*] scan_offsign scan_cap}]
set_output_delay -clock ck_div4 -max 2.0 $scan_controls
set_output_delay -clock ck_div4 -min 0.0 $scan_controls
set_load 0.02 $scan_controls
# The sequencer skips eight words after every step before it counts, so a change may take two ck_div4 cycles.
set_multicycle_path -setup -end 2 -to $scan_controls
# Hold stays on the launching edge.
set_multicycle_path -hold -end 1 -to $scan_controls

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
# The synchronisers release it, so the port has no hold check.
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# The synchronised resets are left with the default recovery and removal checks of their own clock
# in one cycle, so that all of the thousand flops behind each leave reset on the same edge.
