# ------------------------------------------------------------------------------
# Makefile   tables, main run and tests of the bias generator
# ------------------------------------------------------------------------------

PYTHON ?= python3
TABLES := build/sizing

.PHONY: setup run test tables sizing unit layout picture flow signoff crossings clean

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy gdstk klayout matplotlib

# whole circuit at typical, four output currents, extracted core
# signoff prints nothing until the transient ends, so the elapsed time is
# printed every 30 s meanwhile.
run: layout
	mkdir -p build
	@signoff sim signoff/pudscbias.toml output --corner typical --at duty=0.5 > build/run.log 2>&1 & \
	pid=$$!; start=$$(date +%s); \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 30; kill -0 $$pid 2>/dev/null && \
	  echo "output bench at typical, 30.5 us simulated, running for $$(( $$(date +%s) - start )) s"; \
	done; \
	wait $$pid; status=$$?; cat build/run.log; exit $$status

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

# core layout: the kit's PCells inside KLayout, then placement and wiring
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: setup build/gds/core.gds

# picture of the core for the documents, committed
picture: layout
	klayout -zz -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -r layout/picture.py

build/layout/devices.gds: layout/devices.py layout/core.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r layout/devices.py

build/gds/core.gds: build/layout/devices.gds layout/core.py
	$(PYTHON) layout/core.py --devices build/layout/devices.gds --out $@

# phase logic through the stock OpenROAD flow; the sign-off run compares its
# netlist with spice/phases_logic.spice
flow:
	$(PYTHON) flow/run.py build/flow

signoff: layout flow
	signoff run signoff/core.toml
	signoff run signoff/pudscbias.toml
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit sizing signoff

# shortest bench of each block at the crossings, and the whole circuit at
# 0.5 and 2 MHz; outside CI, results in doc/crossings.rst
CROSSINGS := ss_cold_low ff_hot_low ff_cold_high ss_bcs ff_wcs
BLOCK_BENCHES := loop release ratio testpad phases
CROSSING_LOGS := build/crossings

crossings: layout
	mkdir -p $(CROSSING_LOGS)
	for corner in $(CROSSINGS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	      > $(CROSSING_LOGS)/$$bench.$$corner.log 2>&1 || true; \
	    grep -h "^[a-z_0-9]* = " build/signoff/crossings.sim.$$bench/spec/$$bench/*/run.log \
	      > $(CROSSING_LOGS)/$$bench.$$corner.figures 2>/dev/null; \
	    grep "^$$bench $$corner" $(CROSSING_LOGS)/$$bench.$$corner.log \
	      || echo "$$bench $$corner: no figures, see $(CROSSING_LOGS)/$$bench.$$corner.log"; \
	  done; \
	done
	for corner in typical ff_cold_high; do \
	  signoff sim benches/crossings.toml output --corner $$corner --at fclk=5e5,2e6 \
	    > $(CROSSING_LOGS)/output.$$corner.log 2>&1 || true; \
	  for run in build/signoff/crossings.sim.output/spec/output/*/; do \
	    grep -h "^[a-z_0-9]* = " $$run/run.log > $(CROSSING_LOGS)/output.$$(basename $$run).figures 2>/dev/null; \
	  done; \
	  grep "^output $$corner" $(CROSSING_LOGS)/output.$$corner.log \
	    || echo "output $$corner: no figures, see $(CROSSING_LOGS)/output.$$corner.log"; \
	done

clean:
	rm -rf build
