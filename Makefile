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
# The open items are printed whatever the verdict, and the verdict's status is kept.
test: views
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/prims_sky130.toml

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
