PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/funsync.toml
RTL := rtl/funsync_phase.sv rtl/funsync_filter.sv rtl/funsync_divider.sv rtl/funsync_sync.sv rtl/funsync_calibration.sv \
	rtl/funsync_search.sv rtl/funsync_lock.sv rtl/funsync_sequencer.sv rtl/funsync_monitor.sv \
	rtl/funsync_spi.sv rtl/funsync_logic.sv

.PHONY: all loop setup test pytest rtl-test lint synth timing bench signoff crossings dco-crossings plots noise-plot clean drift dtc-sweep \
	model-step model-crossings

# MAIN JOB
# The model from reset at one corner, on tables from block runs at that corner
all: setup
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# The whole loop on transistors
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

setup:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# TESTS
test: setup pytest rtl-test

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test: lint synth
	@mkdir -p build/rtl
	@set -e; for bench in tests/rtl/*_tb.sv; do \
		name=$$(basename $$bench .sv); \
		iverilog -g2012 -o build/rtl/$$name $(RTL) model/standin.sv $$bench; \
		vvp -n build/rtl/$$name > build/rtl/$$name.log; \
		grep -v '\$$finish' build/rtl/$$name.log | tail -n 1; \
		if ! grep -qx 'BENCH PASS' build/rtl/$$name.log || grep -q 'BENCH FAIL' build/rtl/$$name.log; then \
			echo "$$name failed"; exit 1; \
		fi; \
	done

lint:
	verilator --lint-only -Wall --top-module funsync_logic $(RTL)
	verilator --lint-only -Wall -Wno-TIMESCALEMOD --top-module funsync_cosim $(RTL) benches/loop/funsync_cosim.sv

synth:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL) --top funsync_logic; synth -top funsync_logic; stat" >/dev/null
	@grep -m1 -E "^ +[0-9]+ +cells$$" build/rtl/synth.log

# Quick timing of the logic at the slow corner, unplaced and unsized, outside CI. The cells are
# mapped as the flow maps them: its ABC speed script, and the driving cell and load of its sky130hd
# platform. The script holds no delay target, so -D does not reach it and ABC recovers area on
# every path up to the longest one in the netlist.
SLOW_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
FLOW_HOME ?= /opt/orfs/flow
timing:
	@mkdir -p build/timing
	@rm -f build/timing/funsync_logic.v build/timing/sta.log
	@printf 'set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 5\n' > build/timing/abc.constr
	@test -f $(FLOW_HOME)/scripts/abc_speed.script || { echo "timing: no $(FLOW_HOME)/scripts/abc_speed.script"; exit 1; }
	yosys -q -l build/timing/synth.log -p "read_slang $(RTL) --top funsync_logic; synth -top funsync_logic; \
		dfflibmap -liberty $(SLOW_LIB); \
		abc -script $(FLOW_HOME)/scripts/abc_speed.script -D 20000 -constr build/timing/abc.constr -liberty $(SLOW_LIB); \
		opt_clean; stat -liberty $(SLOW_LIB); write_verilog -noattr build/timing/funsync_logic.v" >/dev/null
	LIBERTY=$(SLOW_LIB) sta -no_init -exit rtl/funsync_logic_timing.tcl > build/timing/sta.log 2>&1
	@cells=$$(grep -E "^ +[0-9]+ +[0-9.E+]+ +cells$$" build/timing/synth.log | tail -n 1 | awk '{print $$1}'); \
	slack=$$(sed -n 's/^worst slack max \(-*[0-9.]*\)$$/\1/p' build/timing/sta.log); \
	test -n "$$cells" || { echo "timing: no cell count in build/timing/synth.log"; exit 1; }; \
	test -n "$$slack" || { echo "timing: no worst slack in build/timing/sta.log"; exit 1; }; \
	grep -q "slack (" build/timing/sta.log || { echo "timing: no path in build/timing/sta.log"; exit 1; }; \
	awk '/^Startpoint/ {path = ""} {path = path $$0 "\n"} /slack \(/ {if ($$1 + 0 < worst || worst == "") {worst = $$1 + 0; kept = path}} END {printf "%s", kept}' build/timing/sta.log; \
	echo "cells = $$cells"; echo "setup_slack_ns = $$slack"; \
	echo "violating_endpoints = $$(sed -n '/^ENDPOINTS$$/,$$p' build/timing/sta.log | grep -c 'VIOLATED')"

# BENCHES AND SIGN-OFF
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# The block benches at the crossings of the ranges outside the sign-off corners; results in the design notes
CROSSINGS := ss_cold ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES ?= bias vpa outbuf dco presets
crossings: setup
	@mkdir -p build
	@: > build/crossings.log
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner >> build/crossings.log 2>&1 || status=1; \
	done; done; cat build/crossings.log; exit $$status

# The dco bench at the twelve supply and temperature crossings, six at a time
DCO_CROSSINGS := tt_low_cold tt_low_hot tt_high_cold tt_high_hot ss_low_cold ss_low_hot ss_high_cold ss_high_hot \
	ff_low_cold ff_low_hot ff_high_cold ff_high_hot
dco-crossings: setup
	signoff sim benches/crossings.toml dco --corner $(shell echo $(DCO_CROSSINGS) | tr ' ' ',') -j 6 \
		--out build/signoff/dco_crossings

# The model from reset on the crossing channels, on tables from block runs at each of the twelve
# crossings, five at a time; sign-off runs two of them (lock_cold_slow, lock_hot_fast)
model-crossings: setup
	signoff sim benches/crossings.toml model_crossing --corner $(shell echo $(DCO_CROSSINGS) | tr ' ' ',') -j 5 \
		--out build/signoff/model_crossings

# No row reads the drift bench, so sign-off leaves it out. Two corners run at a time.
drift: setup
	signoff sim $(CONFIG) drift --corner tt,slow,fast -j 2 --out build/signoff/drift

# Every code of the DTC from zero past one 800 MHz period, which the dtc bench reads in segments. No row
# reads it, so sign-off leaves it out; results in the design notes.
SWEEP_OUT ?= build/signoff/dtc_sweep
dtc-sweep: setup
	signoff sim $(CONFIG) dtc_sweep --corner $(CORNER) --out $(SWEEP_OUT)

# The model's response to a 40 ps reference step in the 4 MHz gear, DCO noise off, outside sign-off.
# A corner other than tt reads the tables of an earlier `make CORNER=...`, so no block runs again.
STEP_TABLES ?= $(if $(filter tt,$(CORNER)),tests/cases/model_tt,build/signoff/funsync.sim.model/spec/model/$(CORNER)/tables)
STEP_RTL ?= rtl
model-step: setup
	$(PYTHON) -m funsync.model_step --tables $(STEP_TABLES) --rtl $(STEP_RTL) --out build/model_step/$(CORNER)

clean:
	rm -rf build

# PLOTS
# doc/*.png come from a sign-off run: make plots RUN=build/signoff/funsync/spec NAME="..."
RUN ?= build/signoff/funsync/spec
plots: setup
	PYTHONPATH=. $(PYTHON) doc/plots.py $(RUN)/dco/tt $(RUN)/loop/tt "$(NAME)"

# doc/phase_noise.png comes from a run of the noise budget, whose folder holds phase_noise.csv:
# make noise-plot NOISE_RUN=build/signoff/funsync/spec/model/tt NAME="..."
NOISE_RUN ?= $(RUN)/model/tt
noise-plot: setup
	PYTHONPATH=. $(PYTHON) doc/plots.py noise $(NOISE_RUN) "$(NAME)"
