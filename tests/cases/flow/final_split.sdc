###############################################################################
# Created by write_sdc
###############################################################################
current_design naklock_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck_div4 -period 3.1000 [get_ports {ck_div4}]
set_propagated_clock [get_clocks {ck_div4}]
create_clock -name ck_div8 -period 6.2000 -waveform {0.0000 3.1000} [get_ports {ck_div8}]
set_propagated_clock [get_clocks {ck_div8}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9600
set_timing_derate -net_delay -late 1.0600
set_timing_derate -net_delay -late -clock 1.0300
set_timing_derate -cell_check -late 1.0000
