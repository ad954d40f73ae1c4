# ============================================================================
# Makefile   GWALT simulation, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test headers fit prbs tia-temp ref-drift clean

all: sim

# ----------------------------------------------------------------------------
# Whole channel at tt
# ----------------------------------------------------------------------------

sim:
	signoff sim signoff/gwalt.toml ac --corner tt
	signoff sim signoff/gwalt.toml channel --corner tt
	signoff sim signoff/gwalt.toml startup --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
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

fit: headers
	$(PYTHON) -m gwalt.fit

prbs:
	$(PYTHON) -m gwalt.prbs --deck benches/channel.sp

tia-temp: headers
	$(PYTHON) -m gwalt.blocks benches/blocks/tia_ac.sp --process tt ss ff sf fs

ref-drift: headers
	$(PYTHON) -m gwalt.blocks benches/blocks/ref_drift.sp --process tt ss ff sf fs

clean:
	rm -rf build
