# ============================================================================
# Makefile   GWALT simulation, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test headers fit prbs tia-temp ref-drift supply clean

all: sim

# ----------------------------------------------------------------------------
# Whole channel at tt
# ----------------------------------------------------------------------------

sim: layout rtl
	signoff sim signoff/gwalt.toml ac --corner tt
	signoff sim signoff/gwalt.toml channel --corner tt
	signoff sim signoff/gwalt.toml startup --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: layout rtl
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Design runs, recorded in doc/design_notes.rst
# ----------------------------------------------------------------------------

headers:
	$(PYTHON) -m gwalt.corners --out build/header
	$(PYTHON) -m gwalt.law --spice build/header/law.spice

fit: headers layout
	signoff extract signoff/gwalt_core.toml gwalt_core
	signoff extract signoff/gwalt_blocks.toml gwalt_refn gwalt_refp
	$(PYTHON) -m gwalt.fit

prbs:
	$(PYTHON) -m benches.prbs --deck benches/channel.sp

tia-temp: headers
	$(PYTHON) -m benches.block_runner benches/blocks/tia_ac.sp --process tt ss ff sf fs

ref-drift: headers
	$(PYTHON) -m benches.block_runner benches/blocks/ref_drift.sp --process tt ss ff sf fs

# The same deck on the references as drawn, through their extracted netlists
.PHONY: ref-drift-extracted
ref-drift-extracted: headers layout
	signoff extract signoff/gwalt_blocks.toml gwalt_refn gwalt_refp
	mkdir -p build/drift
	sed 's#\.\./\.\./circuits/\(gwalt_ref[np]\)\.spice#../../build/extracted/\1.spice#' \
	    benches/blocks/ref_drift.sp > build/drift/ref_drift.sp
	$(PYTHON) -m benches.block_runner build/drift/ref_drift.sp --process tt ss ff sf fs

.PHONY: crossings-blocks
crossings-blocks: headers
	$(PYTHON) -m benches.block_runner benches/blocks/ref_drift.sp --crossings
	$(PYTHON) -m benches.block_runner benches/blocks/summer_op.sp --crossings
	$(PYTHON) -m benches.block_runner benches/blocks/tia_ac.sp --crossings

# ----------------------------------------------------------------------------
# Trim register for co-simulation
# ----------------------------------------------------------------------------

.PHONY: rtl
RTL := rtl/gwalt_ctrl.sv

# The wrapper goes first so that its timescale reaches the register.
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -s gwalt_ctrl_cosim -o build/rtl/gwalt_ctrl_cosim.vvp \
	    rtl/gwalt_ctrl_cosim.sv $(RTL)

# ----------------------------------------------------------------------------
# Logic bench and flow of the trim register
# ----------------------------------------------------------------------------

.PHONY: logic flow
logic:
	signoff sim signoff/gwalt.toml logic --corner tt --out build/signoff-logic

flow:
	signoff sim signoff/gwalt.toml flow --corner tt --out build/signoff-flow

# ----------------------------------------------------------------------------
# Model records, too long for CI
# ----------------------------------------------------------------------------

.PHONY: model-fit model-eye model-code model-spread
MODEL_FIT := build/model/fit/spec/model/tt/model.json

model-fit: layout rtl
	signoff sim signoff/gwalt.toml model --corner tt --out build/model/fit

model-eye: model-fit
	$(PYTHON) -m benches.modelrecord eye $(MODEL_FIT) --out build/model/eye_prbs15.txt

model-code: model-fit
	$(PYTHON) -m benches.modelrecord code $(MODEL_FIT) --out build/model/bw_code.txt

JOBS ?= 2

model-spread: layout rtl
	signoff sim signoff/gwalt.toml model --corner tt --samples 200 -j $(JOBS) --out build/model/mismatch
	$(PYTHON) -m benches.modelrecord spread build/model/mismatch/spec/model --samples 200 \
	    --out build/model/bw_spread.txt

# ----------------------------------------------------------------------------
# Datasheet curves, from the last signoff run of gwalt.toml
# ----------------------------------------------------------------------------

.PHONY: plots
plots: model-code layout-png
	$(PYTHON) -m benches.plots --run build/signoff/gwalt --code-record build/model/bw_code.txt \
	    --out doc/img

# ----------------------------------------------------------------------------
# Drawn cells, one Magic script each on layout/draw.tcl
# ----------------------------------------------------------------------------
# `make layout` draws every cell; a planted fault redraws only its own cell
# with `make layout-CELL`.

.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/gwalt_*.tcl)))

layout: $(addprefix layout-,$(DRAWN))

layout-%: layout/%.tcl layout/draw.tcl
	rm -f build/gds/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	test -s build/gds/$*.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/gwalt_core.gds doc/img/gwalt_core.png

.PHONY: refstep
supply: layout rtl
	signoff sim signoff/gwalt.toml supply --corner tt,ss,ff,sf,fs --out build/signoff-supply

refstep: layout rtl
	signoff sim signoff/gwalt.toml refstep --corner tt,ss,ff,sf,fs --out build/signoff-refstep

clean:
	rm -rf build
