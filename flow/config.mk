FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
NAKLOCK_RTL_DIR ?= $(PROJECT_DIR)/rtl

# DESIGN
export DESIGN_NAME = naklock_logic
export DESIGN_NICKNAME = naklock
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(NAKLOCK_RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = BAND_WIDTH 4
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The SDC's first period would reach ABC as 3.2 ps
export ABC_CLOCK_PERIOD_IN_PS = 3200

# The stock adder map turns every sum into a ripple chain of fa and ha cells.
export ADDER_MAP_FILE :=

# CORNERS
# The stock flow repairs only the corners that it loads, so both ends are given.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# RUN
# Set, not taken from the machine, so that routing repeats from one machine to the next
export NUM_CORES = 4

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
