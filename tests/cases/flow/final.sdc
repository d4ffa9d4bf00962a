###############################################################################
# Created by write_sdc
###############################################################################
current_design naklock_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck_div4 -period 3.2000 [get_ports {ck_div4}]
set_propagated_clock [get_clocks {ck_div4}]
create_clock -name ck_div8 -period 6.4000 [get_ports {ck_div8}]
set_propagated_clock [get_clocks {ck_div8}]
set_clock_uncertainty -from [get_clocks {ck_div4}] -to [get_clocks {ck_div8}] 0.1500
set_clock_uncertainty -from [get_clocks {ck_div8}] -to [get_clocks {ck_div4}] 0.1500
set_input_delay 0.1101 -clock [get_clocks {ck_div4}] -min -add_delay [get_ports {data_in[0]}]
set_input_delay 0.2455 -clock [get_clocks {ck_div4}] -max -add_delay [get_ports {data_in[0]}]
set_input_delay 0.0000 -clock [get_clocks {ck_div8}] -min -add_delay [get_ports {reg_write}]
set_input_delay 2.0000 -clock [get_clocks {ck_div8}] -max -add_delay [get_ports {reg_write}]
set_output_delay 0.0000 -clock [get_clocks {ck_div4}] -min -add_delay [get_ports {prop_up}]
set_output_delay 0.8000 -clock [get_clocks {ck_div4}] -max -add_delay [get_ports {prop_up}]
set_max_delay\
    -from [get_ports {rst_n}] 3.2000
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {prop_up}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_write}]
set_input_transition 0.1500 [get_ports {data_in[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
