PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/funsync.toml
RTL := rtl/funsync_phase.sv rtl/funsync_filter.sv rtl/funsync_loop.sv

.PHONY: all setup test pytest rtl-test lint synth bench signoff drift plots clean

# MAIN JOB
all: setup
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
		grep -qx 'BENCH PASS' build/rtl/$$name.log && ! grep -q 'BENCH FAIL' build/rtl/$$name.log; \
	done

lint:
	verilator --lint-only -Wall --top-module funsync_loop $(RTL)
	verilator --lint-only -Wall -Wno-TIMESCALEMOD --top-module funsync_cosim $(RTL) benches/loop/funsync_cosim.sv

synth:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(RTL) --top funsync_loop; synth -top funsync_loop; stat" >/dev/null
	@grep -m1 -i "cells" build/rtl/synth.log

# BENCHES AND SIGN-OFF
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# No row reads the drift bench, so sign-off leaves it out. Two corners run at a time.
drift: setup
	signoff sim $(CONFIG) drift --corner tt,slow,fast -j 2 --out build/signoff/drift

clean:
	rm -rf build

# PLOTS
# doc/*.png come from a sign-off run: make plots RUN=build/signoff/funsync/spec NAME="..."
RUN ?= build/signoff/funsync/spec
plots: setup
	PYTHONPATH=. $(PYTHON) doc/plots.py $(RUN)/dco/tt $(RUN)/loop/tt "$(NAME)"
