# ==============================================================================
# Makefile  JASIL benches, loop runs and tests
# ==============================================================================

BLOCK  ?= dco
CORNER ?= tt
CONFIG := signoff/jasil.toml
PYTHON ?= python3

# Corner names as the specification writes them
corner_name = $(patsubst ss,slow,$(patsubst ff,fast,$(1)))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

VENV       := build/venv
VENV_READY := $(VENV)/ready

# The build's own environment comes first, so that the benches' python3 is its
SYSTEM_PATH := $(PATH)
export TMPDIR := /tmp
export PYTHONPATH := $(CURDIR)/model:$(CURDIR)/bench
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv bench loop test rtl pytest signoff pending fit drift layout datasheet

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# The model package is installed from model/ like any user's, and must import
# from outside the repository with no simulator on the path. Every target that
# runs Python builds the environment first when it is missing, and make venv
# always builds it afresh.

venv:
	rm -f $(VENV_READY)
	$(MAKE) --no-print-directory $(VENV_READY)

$(VENV_READY): requirements.txt model/pyproject.toml
	PATH="$(SYSTEM_PATH)" python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	$(VENV)/bin/python -m pip install -q ./model
	cd /tmp && env -i PATH= $(CURDIR)/$(VENV)/bin/python -c \
	    "import shutil, sys, jasil.model; \
	     assert shutil.which('ngspice') is None, 'ngspice on the path'; \
	     assert jasil.model.__file__.startswith(sys.prefix), jasil.model.__file__; \
	     print('model package', jasil.model.__file__)"
	touch $@

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

bench: $(VENV_READY)
	signoff sim $(CONFIG) $(BLOCK) --corner $(call corner_name,$(CORNER))

loop: $(VENV_READY) rtl
	signoff sim $(CONFIG) loop --corner $(call corner_name,$(CORNER))
	signoff sim $(CONFIG) ten_cycle --corner $(call corner_name,$(CORNER))

# ------------------------------------------------------------------------------
# Model tables
# ------------------------------------------------------------------------------
# The model bench at the corner, whose fit file is kept. signoff sim exits 1
# when a row misses (lock time is listed as missed), so only a bench that wrote
# no fit stops the target.

FIT_DIR  := $(CURDIR)/build/fit
FIT_FILE  = $(FIT_DIR)/$(call corner_name,$(CORNER)).json
FIT_RUN   = $(FIT_DIR)/run_$(call corner_name,$(CORNER))

fit: $(VENV_READY)
	mkdir -p $(FIT_DIR)
	rm -f $(FIT_FILE)
	signoff sim -j 1 --out $(FIT_RUN) $(CONFIG) model --corner $(call corner_name,$(CORNER)) \
	    || echo "signoff sim: a model row missed at $(call corner_name,$(CORNER)), see the table above"
	cp $(FIT_RUN)/spec/model/$(call corner_name,$(CORNER))/fit.json $(FIT_FILE)
	$(PYTHON) -c "from jasil.model import LoopParameters; LoopParameters.from_fit('$(FIT_FILE)'); print('fit file $(FIT_FILE)')"

# ------------------------------------------------------------------------------
# Unit mismatch for the model
# ------------------------------------------------------------------------------
# The units bench's 20 mismatch samples at tt, reduced to the constants of
# model/jasil/model/mismatch.py. signoff sim exits 1 when a row misses, so only
# samples that cannot be read stop the target.

.PHONY: units

UNITS_RUN    := $(CURDIR)/build/units
UNITS_MODEL  := model/jasil/model/mismatch.py

units:
	signoff sim -j 2 --out $(UNITS_RUN) $(CONFIG) units --corner tt --samples 20 \
	    || echo "signoff sim: a units row missed, see the table above"
	$(PYTHON) -m jasil_bench.unit_spread $(UNITS_RUN) $(UNITS_MODEL) --samples 20 \
	    --run "signoff sim units --corner tt --samples 20 on commit $$(git rev-parse --short HEAD), $$(date -u '+%F %H:%M') UTC"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: rtl pytest signoff pending

rtl:
	$(MAKE) -C rtl

pytest: $(VENV_READY)
	$(PYTHON) -m pytest -q

# Configurations side by side
# Each run writes its own log, which is printed whole once every run has
# ended, so the reports never interleave. The target fails if any run fails.
SIGNOFF_LOGS := build/signoff-logs

signoff: $(VENV_READY)
	@mkdir -p $(SIGNOFF_LOGS)
	@runs=""; \
	for config in $(CONFIGS); do \
	    log=$(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	    signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$config"; \
	done; \
	failed=0; \
	for run in $$runs; do \
	    config=$${run#*:}; log=$(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	    if wait $${run%%:*}; then result=ended; else result=FAILED; failed=1; fi; \
	    echo "signoff run $$config ($$result, log $$log)"; cat $$log; echo; \
	done; \
	exit $$failed

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Temperature drift at 1 C per ms
# ------------------------------------------------------------------------------
# The model bench ramps at 10 C per ms. This run repeats the ramp ten times
# slower on the corner's fit and records the result in runs/.

DRIFT_RATE := 1
DRIFT_FILE := runs/drift_$(call corner_name,$(CORNER)).txt

drift: $(VENV_READY) $(FIT_FILE)
	mkdir -p runs
	{ echo "# make drift CORNER=$(CORNER), model on the fit of that corner, $$(date -u +%F)"; \
	  $(PYTHON) -m jasil.model.figures $(FIT_FILE) --figure drift_margin --rate $(DRIFT_RATE); } > $(DRIFT_FILE).new
	mv $(DRIFT_FILE).new $(DRIFT_FILE)
	cat $(DRIFT_FILE)

$(FIT_FILE):
	$(MAKE) fit CORNER=$(CORNER)

# ------------------------------------------------------------------------------
# Targets not built yet
# ------------------------------------------------------------------------------

layout datasheet:
	@echo "make $@ is not built yet; it is listed in signoff/pending" >&2
	@exit 1
