# ------------------------------------------------------------------------------
# Makefile   tables, main run and tests of the bias generator
# ------------------------------------------------------------------------------

PYTHON ?= python3
TABLES := build/sizing

.PHONY: setup run test tables sizing unit signoff clean

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy

# whole circuit at typical, four output currents
run:
	signoff sim signoff/pudscbias.toml output --corner typical

# gm/ID and delay tables from the kit's models
tables: setup
	$(PYTHON) -m sizing.gmid --out $(TABLES)
	$(PYTHON) -m sizing.delay --out $(TABLES)

# device sizes and the two open review points
sizing: tables
	$(PYTHON) -m sizing.headroom --tables $(TABLES)
	$(PYTHON) -m sizing.blocks --tables $(TABLES)

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pudscbias.toml
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit sizing signoff

clean:
	rm -rf build
