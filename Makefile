PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/naklock.toml
CONFIGS := signoff/naklock.toml signoff/dco.toml signoff/crossings.toml

.PHONY: check test signoff lane model lane-offset directions channel clean rtl rtl-lint crossings-supply crossings-clocking accuracy dco-crossings \
	layout pex layout-plot dco-startup-grid flow rtl-timing

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and the target fails if any did. The three run side
# by side, each into its own log (build/check/), which is printed whole in the order of CONFIGS.
# Each gets its share of the eight cores, because three runs on all eight each loaded the machine
# to 23 and cost the lane half as much CPU again. The crossings run takes two jobs, because its
# det_flop and state_encoder runs take about 6 and 2 CPU minutes each and would otherwise end it
# well after naklock's.
# The benches fan out into ngspice processes and OpenROAD threads on top of that, so those take
# core slots (naklock.cores), eight in all for the three runs, two of them kept for the lane and
# scan benches, whose chains of decks are the longest.
JOBS_naklock := 8
JOBS_dco := 1
JOBS_crossings := 2
SLOTS := 8
RESERVED := 2

signoff: export NAKLOCK_SLOT_DIR = $(CURDIR)/build/slots
signoff: export NAKLOCK_SLOTS = $(SLOTS)
signoff: export NAKLOCK_RESERVED = $(RESERVED)
signoff: pex
	@mkdir -p build/check; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		case $$name in naklock) jobs=$(JOBS_naklock);; dco) jobs=$(JOBS_dco);; *) jobs=$(JOBS_crossings);; esac; \
		( $(SIGNOFF) run -j $$jobs $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || { echo "$$config: exit $$(cat build/check/$$name.status 2>/dev/null)"; status=1; }; \
	done; exit $$status

lane: pex
	$(SIGNOFF) sim $(CONFIG) lane_run --corner typical

# Magic exits 0 when its script fails, so the GDS, which the script deletes first, is the test.
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dco.tcl \
		< /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/dco.gds || { tail -20 build/layout/magic.log; exit 1; }

# The netlist that every bench simulates: Magic's flat extraction with parallel fingers merged.
pex: layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dco_extract.tcl \
		< /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/dco_flat.spice || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) -m naklock.pex

layout-plot: layout
	$(PYTHON_EXE) -m naklock.layout_plot

model: pex
	$(SIGNOFF) sim $(CONFIG) model --corner typical

channel:
	$(PYTHON) -m naklock.channel

# The logic through the stock OpenROAD flow (sky130hd, slow and fast Liberty) into build/flow/orfs.
# It prints the flow's figures and fails only when the flow or a report does.
flow:
	$(PYTHON) -m naklock.flow_bench --dir build/flow

# The logic synthesised against the slow Liberty and timed with the flow's SDC on ideal clocks,
# a quick check of logic depth before the flow.
SLOW_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
RTL_TIMING_DIR ?= build/rtl_timing
rtl-timing:
	mkdir -p $(RTL_TIMING_DIR)
	SLOW_LIB=$(SLOW_LIB) OUT_DIR=$(RTL_TIMING_DIR) yosys -q -l $(RTL_TIMING_DIR)/yosys.log -c flow/synth_ss.tcl
	SLOW_LIB=$(SLOW_LIB) OUT_DIR=$(RTL_TIMING_DIR) openroad -no_init -no_splash -exit flow/synth_ss_sta.tcl \
		> $(RTL_TIMING_DIR)/sta.log 2>&1
	@grep -E "Chip area|cells$$" $(RTL_TIMING_DIR)/cells.rpt | head -3
	@grep -E "^worst_|^Warning|^Error" $(RTL_TIMING_DIR)/sta.log
	@sed -n '/=== group/,/=== worst setup path$$/p' $(RTL_TIMING_DIR)/sta.log | grep -E '===|VIOLATED|MET' | sed -E 's/^(.{60}).*(\(sky130[^)]*\)) (.*)/\1... \3/' | head -40

clean:
	rm -rf build

# The transistor eye scan at a few scan offset codes, one run a code into build/scan_2d. It is a
# recorded run outside CI, because each code costs about as much as the one-dimensional scan.
SCAN_2D_CODES ?= -48 -24 0 24 48
.PHONY: scan-2d
scan-2d: pex
	mkdir -p build/scan_2d
	for code in $(SCAN_2D_CODES); do \
		NAKLOCK_SCAN_OFFSET=$$code $(SIGNOFF) sim $(CONFIG) scan --corner typical \
			--out build/scan_2d/offset_$$code > build/scan_2d/offset_$$code.log 2>&1 || exit 1; \
	done
	grep -H -E "^(scanned_width_ui|mismatches_step[0-7]|bits|width_error_ui) = " \
		build/scan_2d/offset_*/spec/scan/typical/command.log

lane-offset: pex
	$(SIGNOFF) sim $(CONFIG) lane_code_offset --corner typical

directions: pex
	$(SIGNOFF) sim $(CONFIG) directions --corner typical

rtl-lint:
	verilator --lint-only -Wall --top-module naklock_logic rtl/*.sv
	verilator --lint-only -Wall -GBAND_WIDTH=3 -GSTART_BAND=3 -GBAND_MAX=7 --top-module naklock_logic rtl/*.sv
	mkdir -p build/rtl_lint
	iverilog -g2012 -s naklock_logic -o build/rtl_lint/naklock_logic.vvp rtl/*.sv
	yosys -q -l build/rtl_lint/yosys.log -p "read_slang rtl/*.sv --top naklock_logic; synth -top naklock_logic"

rtl:
	$(PYTHON) -m naklock.rtl_bench --dir build/rtl

# The accuracy runs need every cell, so they get a configuration of their own under build/.
ACCURACY_CELLS := "termination", "bias", "ctle", "sampler", "scan_sampler", "phase_mux", "dco", \
	"clock_buffer", "limiting_amp", "det_flop", "state_encoder", "divider", "demux"

accuracy:
	mkdir -p build
	{ echo 'include = "signoff/naklock.limits.toml"'; \
	  echo '[library]'; \
	  echo 'cells = [$(ACCURACY_CELLS)]'; \
	  echo 'schematic = "analog/{cell}.spice"'; \
	  for what in settings loads modulation curve; do \
	    echo '[[bench]]'; echo "name = \"$$what\""; \
	    echo "command = \"python3 -m naklock.accuracy $$what\""; \
	    echo 'cell = [$(ACCURACY_CELLS)]'; echo 'minutes = 40'; \
	  done; } > build/accuracy.toml
	$(SIGNOFF) sim build/accuracy.toml settings loads modulation curve --corner typical -j 2 \
		--out build/accuracy

# Rows missed at a crossing make signoff sim exit non-zero; the table is kept either way.
dco-crossings: pex
	$(SIGNOFF) sim $(CONFIG) dco --corner slow,fast --at temp=-40,125 --at vdd=1.71,1.89 -j 2 \
		--out build/dco_crossings; status=$$?; \
	cp build/dco_crossings/spec/table.md build/dco_crossings.md && exit $$status

# Front-end benches at ss cold and ff hot at both supply ends, recorded in build/crossings_supply.txt
FRONT_END_BENCHES := termination bias ctle limiting_amp

crossings-supply:
	mkdir -p build
	status=0; \
	$(SIGNOFF) sim -j 2 --out build/signoff/crossings_supply_slow $(CONFIG) $(FRONT_END_BENCHES) \
		--corner slow --at temp=-40 --at vdd=1.71,1.89 > build/crossings_supply.txt 2>&1 || status=1; \
	$(SIGNOFF) sim -j 2 --out build/signoff/crossings_supply_fast $(CONFIG) $(FRONT_END_BENCHES) \
		--corner fast --at temp=125 --at vdd=1.71,1.89 >> build/crossings_supply.txt 2>&1 || status=1; \
	cat build/crossings_supply.txt; exit $$status

# Supply crossings of the clocking blocks (ss cold, ff hot), recorded in build/crossings_clocking.txt
CLOCKING_BENCHES := det_flop state_encoder phase_mux divider demux

crossings-clocking:
	mkdir -p build
	: > build/crossings_clocking.txt
	status=0; for bench in $(CLOCKING_BENCHES); do \
	  for setting in slow:-40 fast:125; do \
	    corner=$${setting%%:*}; temp=$${setting#*:}; \
	    /usr/bin/time -f "$$bench $$corner: %U CPU s" -a -o build/crossings_clocking.txt \
	      $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --at temp=$$temp --at vdd=1.71,1.89 \
	      --samples 0 -j 1 --out build/crossings_clocking/$$bench-$$corner \
	      >> build/crossings_clocking.txt 2>&1 || status=1; \
	  done; \
	done; \
	cat build/crossings_clocking.txt; exit $$status

# Start-up from both latched polarities and from enable at every corner, both temperature ends and
# both supply ends; a missed row makes signoff sim exit non-zero, and the table is kept either way.
dco-startup-grid: pex
	$(SIGNOFF) sim $(CONFIG) startup --corner typical,slow,fast --at temp=-40,125 --at vdd=1.71,1.89 -j 2 \
		--out build/dco_startup_grid; status=$$?; \
	cp build/dco_startup_grid/spec/table.md build/dco_startup_grid.md && exit $$status

# The datasheet's eye scan, training trace and bathtub at typical, written to doc/ from the block
# runs, the scan_offset deck and the extracted DCO. It needs every cell and the drawn DCO, so it gets
# a configuration of its own under build/, and two core slots. CI does not run it. The recorded run
# took 733 CPU s (716 user, 17 system) in 455 s on a loaded machine, 721 s of it in the bench.
FIGURES_DIR ?= build/figures

.PHONY: figures
figures: export NAKLOCK_SLOT_DIR = $(CURDIR)/$(FIGURES_DIR)/slots
figures: export NAKLOCK_SLOTS = 2
figures: pex
	mkdir -p $(FIGURES_DIR)
	{ echo 'include = "signoff/naklock.limits.toml"'; \
	  echo '[library]'; \
	  echo 'cells = [$(ACCURACY_CELLS)]'; \
	  echo 'schematic = "analog/{cell}.spice"'; \
	  echo '[[cell]]'; echo 'name = "dco"'; \
	  echo 'layout = "build/layout/dco.gds"'; echo 'extracted = "build/layout/dco_pex.spice"'; \
	  echo '[[bench]]'; echo 'name = "figures"'; \
	  echo 'command = "python3 -m naklock.figures --out doc"'; \
	  echo 'cell = [$(ACCURACY_CELLS)]'; echo 'minutes = 90'; } > $(FIGURES_DIR)/figures.toml
	$(SIGNOFF) sim $(FIGURES_DIR)/figures.toml figures --corner typical --out $(FIGURES_DIR)/run
