# ============================================================================
# Makefile -- build, tests and sign-off of apuchop
# ============================================================================

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all build chain test check signoff mismatch-corners crossings plots clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: build/seq/apuchop_seq.spice

build/seq/apuchop_seq.spice: rtl/apuchop_seq.sv scripts/seq/netlist.sh scripts/seq/spice_netlist.py
	bash scripts/seq/netlist.sh

# ----------------------------------------------------------------------------
# Main job: the whole circuit reads 20 mV at the typical corner
# ----------------------------------------------------------------------------
chain: build
	signoff sim signoff/apuchop.toml chain --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done
	@echo "== pending"
	@cat signoff/pending

check: build test signoff

# ----------------------------------------------------------------------------
# Longer sweeps, outside CI
# ----------------------------------------------------------------------------
mismatch-corners: build
	@mkdir -p runs
	@for corner in ss_cold ff_hot; do \
	    signoff sim signoff/apuchop.toml chop --corner $$corner --samples 10; \
	done 2>&1 | tee runs/mismatch_corners.log

crossings: build
	@mkdir -p runs
	@for bench in startup clkgen loop; do \
	    signoff sim signoff/apuchop.toml $$bench --corner ss_cold --at vdd=3.6; \
	    signoff sim signoff/apuchop.toml $$bench --corner ff_hot --at vdd=3.0; \
	done 2>&1 | tee runs/crossings.log

plots: build
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
