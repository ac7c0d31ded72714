# ============================================================================
# Makefile : views, tests and sign-off of ducat-cells
# ============================================================================
KIT    ?= sky130
PYTHON ?= python3
BUILD  := build/$(KIT)

.PHONY: all views test pytest signoff pending

all: views

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
views:
	$(PYTHON) -m ducat views --kit $(KIT) --out $(BUILD)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: views
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/prims_sky130.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
