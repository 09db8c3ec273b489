# Shalor build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: install netlists test check loop swaps plots clean rtl reset layout extract paths

# Install Python packages
install:
	$(PYTHON) -m pip install -q -r requirements.txt

# Parse every block and the analog top in ngspice
netlists:
	$(PYTHON) -m shalor.netlists

# Run the unit tests
test:
	$(PYTHON) -m pytest -q tests

# Bench runs that signoff keeps going at once
# Six, each on the one or two workers that signoff/shalor.toml gives it, keep eight cores near full
# without stretching the loop bench's closed run, a serial chain that needs a core of its own.
SIGNOFF_CORES ?= 6

# Build, test, then sign off every configuration
check: install netlists rtl reset test extract paths
	@echo "check: open items in signoff/pending"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    status=0; signoff run -j $(SIGNOFF_CORES) $$config || status=$$?; \
	    echo "check: bench times of $$config"; \
	    $(PYTHON) -m shalor.bench_times build/signoff/$$(basename $$config .toml) || exit 1; \
	    [ $$status -eq 0 ] || exit 1; \
	done

# Lint and synthesise the control logic, with waivers and their reasons in rtl/lint.vlt, and check
# that every control to the analog blocks comes from flip-flops
rtl:
	verilator --lint-only -Wall --top-module shalor_ctrl rtl/lint.vlt rtl/shalor_*.sv
	mkdir -p build/logic
	yosys -q -s rtl/synth.ys
	$(PYTHON) -m shalor.registered_outputs build/logic/shalor_ctrl.json

# Reset test of the control logic in Icarus
reset:
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/reset_test.vvp rtl/shalor_*.sv \
	    tests/logic/reset_test.sv
	vvp -n build/logic/reset_test.vvp

# Run the transistor loop at the typical corner
loop: install
	signoff sim signoff/shalor.toml loop --corner typ

# Run one stage of the block swaps, STAGE=0 to 6
swaps:
	$(PYTHON) -m shalor.swaps --stage $(STAGE)

# Draw the oscillator core with the kit's PCells, using the Python that carries the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	$(LAYOUT_PYTHON) layout/vco_core.py

# Extract the drawn core, then merge its parallel fingers into the netlist that both configurations simulate
extract: layout
	signoff extract signoff/vco_core.toml vco_core -D core_netlist=
	$(PYTHON) -m shalor.fingers build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

# Check the series resistance and current of the drawn core's critical paths
paths: layout
	$(LAYOUT_PYTHON) -m shalor.paths

# Draw the committed plots
plots: layout
	$(PYTHON) -m pip install -q matplotlib==3.9.4
	$(PYTHON) -m shalor.plots

clean:
	rm -rf build
