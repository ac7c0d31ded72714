# ============================================================================
# Makefile : views, tests and sign-off of ducat-cells
# ============================================================================
KIT     ?= sky130
PYTHON  ?= python3
JOBS    ?= 2
BUILD   := build/$(KIT)
CONFIGS := signoff/prims_sky130.toml signoff/prims_sg13g2.toml signoff/ota_sky130.toml

.PHONY: all views test pytest ihp-rules guard-ring signoff pending tables plots

all: views

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
# GDS, SPICE and LEF of the test cells, and the SPICE of ota and bias_master
# from designs/ota_$(KIT).toml.
views:
	$(PYTHON) -m ducat views --kit $(KIT) --out $(BUILD)

# ----------------------------------------------------------------------------
# Layout plots of the datasheets
# ----------------------------------------------------------------------------
# Not part of make test; the PNG files are committed under doc/.
plots:
	$(MAKE) --no-print-directory views KIT=sky130
	$(PYTHON) -m ducat plot build/sky130/gds/ota.gds --cell ota --out doc/ota_sky130_layout.png --width 1400

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------
# JOBS ngspice runs at a time, one thread each. Not part of make test; the
# tables are committed under data/gmid/.
tables:
	$(PYTHON) -m ducat tables --kit $(KIT) --out data/gmid/$(KIT) --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# The rule script and every sign-off run whatever the one before gave, and
# the open items are printed whatever the verdict; a failure of any is kept.
test:
	$(MAKE) --no-print-directory views KIT=sky130
	$(MAKE) --no-print-directory views KIT=sg13g2
	$(MAKE) --no-print-directory pex KIT=sg13g2
	$(MAKE) --no-print-directory pytest
	status=0; \
	$(MAKE) --no-print-directory ihp-rules || status=1; \
	$(MAKE) --no-print-directory guard-ring || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# SG13G2 rules checked in our own code
# ----------------------------------------------------------------------------
# LU.b and the wide-metal spacing on every SG13G2 test cell, each checked
# under its own cell name. Every cell is checked before a failure is returned.
ihp-rules:
	$(MAKE) --no-print-directory views KIT=sg13g2
	@status=0; for gds in build/sg13g2/gds/*.gds; do \
	    $(PYTHON) -m ducat check ihp-rules $$gds --cell $$(basename $$gds .gds) || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Guard ring of the OTA's input pair
# ----------------------------------------------------------------------------
# Not part of the SKY130 sign-off, so it runs here on the built GDS.
guard-ring:
	$(MAKE) --no-print-directory views KIT=sky130
	$(PYTHON) -m ducat check guard-ring build/sky130/gds/ota.gds --cell ota --enclose ota_pair_core --net VSS

# ----------------------------------------------------------------------------
# klayout-pex netlists of the SG13G2 cells
# ----------------------------------------------------------------------------
# klayout-pex 0.11.1 needs Python 3.12 or later. Only the system's own
# interpreters are searched, because a PATH entry such as a pyenv shim lives
# under a HOME that CI leaves empty; KPEX_PYTHON=... names another.
.PHONY: pex kpex-python

KPEX_VERSION := 0.11.1
KPEX_VENV    := build/kpex-$(KPEX_VERSION)
KPEX_STAMP   := $(KPEX_VENV)/installed
KPEX_PYTHON  ?= $(shell for dir in /usr/local/bin /usr/bin; do \
                    for name in python3.14 python3.13 python3.12 python3; do \
                        $$dir/$$name -c 'import sys, ensurepip, venv; sys.exit(sys.version_info < (3, 12))' \
                            >/dev/null 2>&1 && { echo $$dir/$$name; exit 0; }; \
                    done; \
                done)
PEX          := build/sg13g2/pex

kpex-python:
	@test -n "$(KPEX_PYTHON)" || { echo "kpex-python: no Python 3.12 or later with venv in /usr/local/bin or /usr/bin (apt-get install python3-venv)" >&2; exit 1; }
	@echo $(KPEX_PYTHON)

# The venv is built once and kept. pip keeps no cache, and it runs rustc
# --version for its user agent, so RUSTUP_HOME keeps a rustup proxy's
# settings file out of HOME as well.
$(KPEX_STAMP): export RUSTUP_HOME := $(abspath $(KPEX_VENV))/rustup
$(KPEX_STAMP):
	@test -n "$(KPEX_PYTHON)" || { echo "pex: no Python 3.12 or later with venv in /usr/local/bin or /usr/bin (apt-get install python3-venv)" >&2; exit 1; }
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check klayout-pex==$(KPEX_VERSION)
	$(KPEX_VENV)/bin/kpex --version
	touch $@

# Every cell is extracted before a failure is returned. A cell whose
# extraction or edit fails leaves no netlist behind.
pex:
	@test "$(KIT)" = sg13g2 || { echo "pex: klayout-pex runs on KIT=sg13g2 only" >&2; exit 1; }
	$(MAKE) --no-print-directory views KIT=sg13g2
	$(MAKE) --no-print-directory $(KPEX_STAMP)
	@mkdir -p $(PEX)/run
	@status=0; for gds in build/sg13g2/gds/*.gds; do \
	    cell=$$(basename $$gds .gds); rm -f $(PEX)/$$cell.spice; \
	    echo "kpex $$cell"; \
	    $(KPEX_VENV)/bin/kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --blackbox y --threads 1 \
	        --gds $$gds --cell $$cell --schematic build/sg13g2/spice/$$cell.spice \
	        --out-dir $(PEX)/run --cache-dir $(PEX)/run/cache \
	        --out-netlist $(PEX)/run/$$cell.spice >$(PEX)/run/$$cell.log 2>&1 \
	    && $(PYTHON) -m ducat pex-fix $(PEX)/run/$$cell.spice $(PEX)/$$cell.spice \
	    || { echo "pex: $$cell failed, see $(PEX)/run/$$cell.log" >&2; rm -f $(PEX)/$$cell.spice; status=1; }; \
	done; exit $$status
