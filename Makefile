PYTHON ?= python3
PLOT_PYTHON ?= $(PYTHON)
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG = signoff/vco.toml
CORE_CONFIG = signoff/vco_core.toml
MACRO_CONFIG = signoff/vco_macro.toml

.PHONY: main test signoff views sweep stress startup gm varactor devices source_node crossings vtune_supply plots layout layout_plots sweep_mismatch flow calibration clean

# whole circuit at the typical corner, with its results table
main: layout
	signoff sim $(CONFIG) main --corner tt --samples 0 --out build/main
	cat build/main/spec/table.md

test: layout
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff
	signoff run $(CORE_CONFIG)
	signoff run $(MACRO_CONFIG)
	signoff run $(CONFIG)
	$(PYTHON) -m pytest -q tests/after_signoff

signoff: layout
	signoff run $(CORE_CONFIG)
	signoff run $(MACRO_CONFIG)
	signoff run $(CONFIG)

sweep stress startup gm devices source_node: layout
	signoff sim $(CONFIG) $@ --out build/$@

varactor: layout
	signoff sim $(CONFIG) varactor_cv --out build/varactor

# short benches, main and sweep at the crossings beyond the locked corners, one run a call
crossings: layout
	status=0; \
	for bench in varactor_cv source_node gm main sweep; do \
	  for crossing in fast_low_supply,fast_low_supply,1.08,85 \
	      fast_mos_slow_passives_1v08,fast_mos_slow_passives,1.08,85 \
	      slow_mos_fast_passives_85c,slow_mos_fast_passives,1.08,85 \
	      fast_mos_slow_passives_m40c,fast_mos_slow_passives,1.32,-40 \
	      sf,sf,1.2,27 fs,fs,1.2,27; do \
	    set -- $$(echo $$crossing | tr , ' '); \
	    signoff sim benches/crossings.toml $$bench --corner $$2 --at vdd=$$3 --at temp=$$4 \
	      --samples 0 -j 1 --out build/crossings/$${bench}_$$1 || status=1; \
	  done; \
	done; \
	exit $$status

# device stress with vtune driven to the supply at the fast devices, both temperatures, outside CI
vtune_supply: layout
	signoff sim benches/vtune_supply.toml vtune_supply --corner fast,fast_mos_slow_passives --at temp=-40,85 \
	  --samples 0 -j 2 --out build/vtune_supply

benches/devices.sp: benches/make_devices.py
	$(PYTHON) benches/make_devices.py

# drawn cells, one script a cell, GDS in build/gds; the routing reads the leaves' pins and the macro places them all
TOP_SCRIPTS = layout/vco_routing.py layout/vco_macro.py
LAYOUT_SCRIPTS = $(filter-out layout/rules.py $(TOP_SCRIPTS),$(wildcard layout/*.py)) $(TOP_SCRIPTS)
layout:
	for script in $(LAYOUT_SCRIPTS); do $(PYTHON_EXE) $$script || exit 1; done

# band sweep with five fixed-seed mismatch samples at tt, outside CI
sweep_mismatch: layout
	signoff sim benches/mismatch.toml sweep --corner tt --at temp=27 --samples 5 --out build/sweep_mismatch

# behavioural views from the model's tables of the last `make signoff` or `make test`
views:
	$(PYTHON) views/generate.py $(RUN)/spec/model

# band-select logic through the stock OpenROAD flow, run folders in build/flow
flow:
	flow/run_flow.sh

# band search closed in ngspice on the behavioural views at the five corners, a model record outside CI
calibration:
	$(PYTHON) benches/calibration.py --out build/calibration

# layout pictures for the documents
layout_plots:
	for script in $(LAYOUT_SCRIPTS); do $(PYTHON_EXE) $$script --png || exit 1; done

clean:
	rm -rf build

# datasheet plots, from the run folder of a whole `signoff run` with the drawn cells extracted
RUN = build/signoff/vco
CORE_RUN = build/signoff/vco_core
plots:
	$(PLOT_PYTHON) doc/plots.py bands $(RUN)
	$(PLOT_PYTHON) doc/plots.py tuning $(RUN)
	$(PLOT_PYTHON) doc/plots.py startup $(RUN)
	$(PLOT_PYTHON) doc/plots.py varactor $(CORE_RUN)
