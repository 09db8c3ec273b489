# Shalor build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: install netlists test check loop swaps plots clean

# Install Python packages
install:
	$(PYTHON) -m pip install -q -r requirements.txt

# Parse every block and the analog top in ngspice
netlists:
	$(PYTHON) -m shalor.netlists

# Run the unit tests
test:
	$(PYTHON) -m pytest -q tests

# Build, test, then sign off every configuration
check: install netlists test
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Run the transistor loop at the typical corner
loop: install
	signoff sim signoff/shalor.toml loop --corner typ

# Run one stage of the block swaps, STAGE=0 to 6
swaps:
	$(PYTHON) -m shalor.swaps --stage $(STAGE)

# Draw the committed plots
plots:
	$(PYTHON) -m pip install -q matplotlib==3.9.4
	$(PYTHON) -m shalor.plots

clean:
	rm -rf build
