# ============================================================================
# Makefile -- build, tests and sign-off of apuchop
# ============================================================================

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON  ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all build layout layout-checks chain test check signoff mismatch-corners mismatch-crossings crossings plots clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: build/seq/apuchop_seq.spice layout build/extracted/apuchop_core_merged.spice

build/seq/apuchop_seq.spice: rtl/apuchop_seq.sv scripts/seq/netlist.sh scripts/seq/spice_netlist.py
	bash scripts/seq/netlist.sh

layout: build/layout/apuchop_core.gds

layout-checks: layout
	sh scripts/layout/core_checks.sh

build/layout/apuchop_core.gds: layout/core.py
	$(PYTHON) layout/core.py

# The core as Magic extracts it, with its parallel fingers merged into one
# device each: the netlist that the amplifier's benches simulate
build/extracted/apuchop_core_merged.spice: build/layout/apuchop_core.gds scripts/layout/merge_fingers.py
	signoff extract signoff/apuchop_core.toml apuchop_core
	$(PYTHON) scripts/layout/merge_fingers.py build/extracted/apuchop_core.spice $@

# ----------------------------------------------------------------------------
# Main job: the whole circuit reads 20 mV at the typical corner
# ----------------------------------------------------------------------------
# The nominal part alone: the mismatch samples of the chain rows run in CI.
chain: build
	signoff sim signoff/apuchop.toml chain --corner tt --samples 0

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

check: build test layout-checks signoff

# ----------------------------------------------------------------------------
# Longer sweeps, outside CI
# ----------------------------------------------------------------------------
# Each chop run pins vdd and duty, so that the supply-crossing and duty rows
# do not add runs of their own. The core's schematic is run, for time.
mismatch-corners: build
	@mkdir -p runs
	@for point in ss_cold:3.0 ff_hot:3.6; do \
	    corner=$${point%:*}; supply=$${point#*:}; \
	    echo "== chop, $$corner at $$supply V, 10 samples"; \
	    signoff sim signoff/apuchop.toml chop --corner $$corner --samples 10 \
	        --at vdd=$$supply --at duty=0.5 --schematic -j 3 \
	        --out build/signoff/mismatch-corners-$$corner-$$supply; \
	done 2>&1 | tee runs/mismatch_corners.log

# The supply crossings at vicm 1.1 V on the core's schematic, for time
mismatch-crossings: build
	@mkdir -p runs
	@for point in ff_hot:3.0 ss_cold:3.6; do \
	    corner=$${point%:*}; supply=$${point#*:}; \
	    echo "== chop, $$corner at $$supply V, vicm 1.1 V, 10 samples"; \
	    signoff sim signoff/apuchop.toml chop --corner $$corner --samples 10 \
	        --at vdd=$$supply --at vicm=1.1 --at duty=0.5 --schematic -j 4 \
	        --out build/signoff/mismatch-crossings-$$corner-$$supply; \
	done 2>&1 | tee runs/mismatch_crossings.log

crossings: build
	@mkdir -p runs
	@{ for bench in startup clkgen loop; do \
	    signoff sim signoff/apuchop.toml $$bench --corner ss_cold --at vdd=3.6 -j 3 \
	        --out build/signoff/crossings-$$bench-ss_cold; \
	    signoff sim signoff/apuchop.toml $$bench --corner ff_hot --at vdd=3.0 -j 3 \
	        --out build/signoff/crossings-$$bench-ff_hot; \
	done; \
	for bench in startup clkgen loop seq; do \
	    echo "== $$bench, passives opposite"; \
	    signoff sim sweeps/crossings.toml $$bench --corner ss_cold_bcs,ff_hot_wcs -j 3 \
	        --out build/signoff/crossings-$$bench; \
	done; \
	echo "== chop, passives opposite, vicm 1.1 V, both supplies"; \
	signoff sim sweeps/crossings.toml chop --corner ss_cold_bcs,ff_hot_wcs --samples 0 \
	    --at vdd=3.0,3.6 --at vicm=1.1 --at duty=0.5 -j 3 --out build/signoff/crossings-chop; \
	} 2>&1 | tee runs/crossings.log

# Bias start-up on a 1 ms avdd ramp
.PHONY: slow-ramp
slow-ramp: build
	@mkdir -p runs
	signoff sim signoff/apuchop.toml startup --corner tt,ss_cold,ff_hot --at tramp=1m -j 3 \
	    --out build/signoff/slow-ramp 2>&1 | tee runs/startup_slow_ramp.log

# Static-chopper offset, every device mismatched and cascodes only, then the
# offset for 1 mV on the gate of one folding and one pMOS cascode
.PHONY: static-cascode
static-cascode: CELLS = $(addprefix spice/,lshift.spice clkgen.spice bias.spice chop_in.spice \
	stage1.spice cmfb.spice stage2.spice rnet.spice)
static-cascode: build
	@mkdir -p runs
	$(PYTHON) scripts/mm_variant.py $(CELLS) --out build/static/cascodes \
	    $(addprefix --keep apuchop_stage1:,xfca xfcb xpca xpcb)
	$(PYTHON) scripts/mm_variant.py $(CELLS) --out build/static/fold_shift \
	    --shift apuchop_stage1:xfca=1m
	$(PYTHON) scripts/mm_variant.py $(CELLS) --out build/static/pcas_shift \
	    --shift apuchop_stage1:xpca=1m
	@{ echo "== every device mismatched"; \
	signoff sim sweeps/static.toml static --corner tt --samples 10 -j 3 \
	    --out build/signoff/static-all; \
	echo "== mismatch in xfca, xfcb, xpca, xpcb only"; \
	signoff sim sweeps/static.toml static -D netlists=build/static/cascodes --corner tt \
	    --samples 10 -j 3 --out build/signoff/static-cascodes; \
	echo "== 1 mV in series with the gate of xfca, no mismatch"; \
	signoff sim sweeps/static.toml static -D netlists=build/static/fold_shift --corner tt \
	    --samples 0 -j 3 --out build/signoff/static-fold-shift; \
	echo "== 1 mV in series with the gate of xpca, no mismatch"; \
	signoff sim sweeps/static.toml static -D netlists=build/static/pcas_shift --corner tt \
	    --samples 0 -j 3 --out build/signoff/static-pcas-shift; \
	} 2>&1 | tee runs/static_cascode.log

# The ripple row at ss_cold and ff_hot: the chop bench with the loop settled,
# 10 samples, both common modes, at the corners' own supplies.
.PHONY: ripple-corners
ripple-corners: build
	@mkdir -p runs
	@for point in ss_cold:3.0 ff_hot:3.6; do \
	    corner=$${point%:*}; supply=$${point#*:}; \
	    echo "== chop, $$corner at $$supply V, 10 samples, loop settled"; \
	    signoff sim signoff/apuchop.toml chop --corner $$corner --samples 10 \
	        --at vdd=$$supply --at duty=0.5 --at tz=37.5u -j 6 \
	        --out build/signoff/ripple-corners-$$corner; \
	done 2>&1 | tee runs/ripple_corners.log

# 30-sample chop run at tt, both common modes, and its summary. It runs the
# core's schematic, which takes half the time of the extracted core.
.PHONY: mismatch30
mismatch30: build
	@mkdir -p runs
	@{ signoff sim signoff/apuchop.toml chop --corner tt --samples 30 --at vdd=3.3 \
	    --at duty=0.5 --schematic -j 4 --out build/signoff/mismatch30; \
	$(PYTHON) scripts/mismatch_summary.py build/signoff/mismatch30/spec/values.csv; \
	} 2>&1 | tee runs/mismatch30.log

# Gain, offset and step ripple with the signal steps 1.5 us and 3.5 us after
# a ph1 start, against the bench's own placing at the ph1 start. Every other
# parameter of the chop rows is pinned, so each placing runs once at each
# common mode.
.PHONY: step-placing
step-placing: build
	@mkdir -p runs
	signoff sim signoff/apuchop.toml chop --corner tt --samples 0 --at tstep=1.5u,3.5u \
	    --at vicm=0.6,1.1 --at duty=0.5 --at tz=37.5u --at vdd=3.3 -j 2 \
	    --out build/signoff/step-placing 2>&1 | tee runs/step_placing.log

# Second wake with the loop's hold kept through 10 us of power-down, on
# trailing and on aligned windows, three mismatch samples at tt
.PHONY: wake-kept
wake-kept: build
	@mkdir -p runs
	signoff sim signoff/apuchop.toml wake_kept --corner tt --samples 3 -j 3 \
	    --out build/signoff/wake-kept 2>&1 | tee runs/wake_kept.log

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
# model-params writes model/tt.args from the model bench at tt. The sweep and
# burst records run the model on those parameters in Icarus.
MODEL_CONFIG ?= signoff/apuchop.toml
MODEL_JOBS   ?= 2

.PHONY: model-params model-sweep model-burst model-ripple
model-params: build
	signoff sim $(MODEL_CONFIG) model --corner tt -j 2 --out build/signoff/model-params
	$(PYTHON) scripts/model/params.py build/signoff/model-params/spec/model/tt/command.log \
	    --run "signoff sim $(MODEL_CONFIG) model --corner tt" --out model/tt.args

model-sweep:
	$(PYTHON) scripts/model/records.py sweep model/tt.args --log runs/model_sweep.log

model-burst:
	$(PYTHON) scripts/model/records.py burst model/tt.args --log runs/model_burst.log

# The model ripple row's three samples at every corner, where the row runs
# at tt only
model-ripple: build
	@mkdir -p runs
	signoff sim $(MODEL_CONFIG) model_ripple --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS) \
	    --out build/signoff/model-ripple 2>&1 | tee runs/model_ripple.log

# ----------------------------------------------------------------------------
# Ripple plot
# ----------------------------------------------------------------------------
# signoff keeps no waveform, so sample 1 of a chop run is run again from a
# copy of its deck with a wrdata line. --samples takes 2 at least, and the
# pinned vdd, duty, vicm and tz keep the other rows of the bench to one run.
# The plot needs matplotlib, which CI does not install.
RIPPLE_RUN    := build/signoff/ripple-plot
RIPPLE_SAMPLE := $(RIPPLE_RUN)/spec/chop/tt_duty_0.5_tz_37.5u_vdd_3.3_vicm_1.1_sample_1

.PHONY: ripple-plot
$(RIPPLE_SAMPLE)/run.log: | build
	signoff sim signoff/apuchop.toml chop --corner tt --samples 2 --at vicm=1.1 --at duty=0.5 \
	    --at tz=37.5u --at vdd=3.3 -j 2 --out $(RIPPLE_RUN)

$(RIPPLE_RUN)/wave/ripple.txt: $(RIPPLE_SAMPLE)/run.log
	@mkdir -p $(RIPPLE_RUN)/wave
	cp $(RIPPLE_SAMPLE)/cells.spice $(RIPPLE_RUN)/spice/.spiceinit $(RIPPLE_RUN)/wave/
	sed '/^quit/i wrdata ripple.txt v(vdiff)' $(RIPPLE_SAMPLE)/run.sp > $(RIPPLE_RUN)/wave/run.sp
	cd $(RIPPLE_RUN)/wave && ngspice -b run.sp > run.log 2>&1

ripple-plot: $(RIPPLE_RUN)/wave/ripple.txt
	$(PYTHON) scripts/plots.py $(RIPPLE_RUN) --only ripple

# Datasheet tables and plots from a sign-off run folder
plots: SIGNOFF_RUN ?= build/signoff/apuchop
plots:
	$(PYTHON) scripts/datasheet.py --run $(SIGNOFF_RUN)
	$(PYTHON) scripts/plots.py $(SIGNOFF_RUN)

clean:
	rm -rf build
