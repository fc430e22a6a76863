# ------------------------------------------------------------------------------
# Makefile   tables, main run and tests of the bias generator
# ------------------------------------------------------------------------------

PYTHON ?= python3
TABLES := build/sizing

.PHONY: setup run test tables sizing unit layout picture flow signoff crossings sweep plots clean

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy gdstk klayout matplotlib

# whole circuit at typical, four output currents, extracted analog block
# signoff prints nothing until the transient ends, so the elapsed time is
# printed every 30 s meanwhile.
run: layout
	mkdir -p build
	@signoff sim signoff/pudscbias.toml output --corner typical --at duty=0.5 > build/run.log 2>&1 & \
	pid=$$!; start=$$(date +%s); \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 30; kill -0 $$pid 2>/dev/null && \
	  echo "output bench at typical, 20 us simulated, running for $$(( $$(date +%s) - start )) s"; \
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

# drawn blocks: the kit's PCells inside KLayout, then placement and wiring by
# each block's own script
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := core mirror startup

layout: setup $(DRAWN:%=build/gds/%.gds) build/gds/analog.gds

# pictures of the drawn blocks for the documents, committed
PICTURES := core mirror startup analog

picture: layout
	for block in $(PICTURES); do \
	  klayout -zz -rd gds=build/gds/$$block.gds -rd png=doc/$${block}_layout.png -r layout/picture.py || exit 1; \
	done

# The kit's PCell library writes each preprocessed module to
# $$TMPDIR/NAME_pre.py and deletes it after loading, so two KLayout runs that
# share /tmp race on those files; each run gets a folder of its own. KLayout
# exits 0 when that loading fails, so the recipe checks for its output.
build/layout/%_devices.gds: layout/devices.py layout/%.py layout/common.py
	mkdir -p build/layout
	rm -f $@
	tmp=$$(mktemp -d $(CURDIR)/build/layout/pcells.XXXXXX) && \
	  TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) \
	    klayout -zz -rd block=$* -rd out=$@ -r layout/devices.py; \
	  rc=$$?; rm -rf $$tmp; test $$rc -eq 0
	@test -s $@ || { echo "devices: KLayout wrote no $@"; exit 1; }

# kept, so a rebuilt script does not rerun KLayout
.PRECIOUS: build/layout/%_devices.gds

build/gds/%.gds: build/layout/%_devices.gds layout/%.py layout/common.py
	$(PYTHON) layout/$*.py --devices $< --out $@

# core, start-up and mirror placed as cells, with the route between them;
# analog has no devices of its own, so the pattern rule above does not fit
build/gds/analog.gds: $(DRAWN:%=build/gds/%.gds) layout/analog.py layout/common.py
	$(PYTHON) layout/analog.py --out $@

# phase logic through the stock OpenROAD flow; the sign-off run compares its
# netlist with spice/phases_logic.spice
flow:
	$(PYTHON) flow/run.py build/flow

# each drawn block alone, the drawn analog block, then the whole circuit
signoff: layout flow
	signoff run signoff/core.toml
	signoff run signoff/mirror.toml
	signoff run signoff/startup.toml
	signoff run signoff/analog.toml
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

# model against the whole circuit at typical, at 0.5, 1 and 2 MHz and at the
# duty ends; outside CI, every point in doc/sweep.csv, misses too
SWEEP_LOGS := build/sweep
SWEEP_CONFIG ?= signoff/pudscbias.toml

sweep: layout
	mkdir -p $(SWEEP_LOGS)
	-signoff sim $(SWEEP_CONFIG) model -j 2 --corner typical --at fclk=5e5,1e6,2e6 \
	  --out $(SWEEP_LOGS)/clock > $(SWEEP_LOGS)/clock.log 2>&1
	-signoff sim $(SWEEP_CONFIG) model -j 2 --corner typical --at duty=0.45,0.55 \
	  --out $(SWEEP_LOGS)/duty > $(SWEEP_LOGS)/duty.log 2>&1
	run="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty) $$(date -u +%F)"; \
	echo "# generated by make sweep from the model bench at typical, run $$run" > doc/sweep.csv; \
	echo "run,point,output,model_ua,circuit_ua,error_pct,limit_pct,result" >> doc/sweep.csv; \
	for folder in $(SWEEP_LOGS)/clock/spec/model/*/ $(SWEEP_LOGS)/duty/spec/model/*/; do \
	  awk -v run="$$run" -v point="$$(basename $$folder)" ' \
	    /^model_ua = /   { model[++m] = $$3 } \
	    /^circuit_ua = / { circuit[++c] = $$3 } \
	    /^error_pct = /  { error[++e] = $$3 } \
	    END { \
	      if (e == 0) print run "," point ",,,,,1,no figures (see its command.log)"; \
	      for (k = 1; k <= e; k++) \
	        print run "," point "," k "," model[k] "," circuit[k] "," error[k] ",1," (error[k] <= 1 ? "met" : "missed") \
	    }' $$folder/command.log >> doc/sweep.csv; \
	done
	cat doc/sweep.csv

# datasheet plots from a sign-off run and the sweep table, committed
PLOT_RUN ?= build/signoff/pudscbias
PLOT_LABEL ?= the sign-off run in $(PLOT_RUN)

plots: setup
	$(PYTHON) doc/plots.py $(PLOT_RUN) --label "$(PLOT_LABEL)" --sweep doc/sweep.csv

clean:
	rm -rf build
