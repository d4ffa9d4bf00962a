# SYNTHESIS AT THE SLOW LIBERTY
# Yosys, no adder map, the cells mapped and sized by ABC against ss_100C_1v60 at the ck_div4 period.
set lib $::env(SLOW_LIB)
set out $::env(OUT_DIR)

yosys read_slang {*}[lsort [glob rtl/*.sv]] --top naklock_logic
yosys synth -top naklock_logic -flatten -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib -D 3200
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys autoname
yosys tee -o $out/cells.rpt stat -liberty $lib
yosys write_verilog -noattr -noexpr $out/naklock_logic.v
