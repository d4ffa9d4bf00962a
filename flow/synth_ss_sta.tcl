# TIMING OF THE SYNTHESISED NETLIST
# Ideal clocks, a quick global placement so that repair_design can buffer high-fanout nets, and
# wire estimated from that placement: close to what the flow sees before its clock tree.
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(SLOW_LIB)
read_verilog $::env(OUT_DIR)/naklock_logic.v
link_design naklock_logic
read_sdc flow/constraint.sdc
initialize_floorplan -utilization 45 -aspect_ratio 1 -core_space 2 -site unithd
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6 -skip_io
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
estimate_parasitics -placement
repair_design
repair_timing -setup -skip_pin_swap
puts "=== unconstrained"
check_setup -unconstrained_endpoints
foreach group {ck_div4 ck_div8 asynchronous} {
    puts "=== group $group"
    report_checks -path_delay max -path_group $group -group_path_count 8 -endpoint_path_count 1 -format end
}
puts "=== worst setup path"
report_checks -path_delay max -digits 3
puts "worst_setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
