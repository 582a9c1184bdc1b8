PYTHON ?= python3
PLOT_PYTHON ?= $(PYTHON)
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG = signoff/vco.toml
CORE_CONFIG = signoff/vco_core.toml

.PHONY: main test signoff sweep startup gm varactor devices source_node plots layout layout_plots clean

# whole circuit at the typical corner, with its results table
main: layout
	signoff sim $(CONFIG) main --corner tt --samples 0 --out build/main
	cat build/main/spec/table.md

test: layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

signoff: layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

sweep startup gm devices source_node: layout
	signoff sim $(CONFIG) $@ --out build/$@

varactor: layout
	signoff sim $(CONFIG) varactor_cv --out build/varactor

benches/devices.sp: benches/make_devices.py
	$(PYTHON) benches/make_devices.py

# drawn cross pair and band array, GDS in build/gds
layout:
	$(PYTHON_EXE) layout/vco_layout.py

# layout pictures for the documents
layout_plots:
	$(PYTHON_EXE) layout/vco_layout.py --png

clean:
	rm -rf build

# datasheet plots, from fresh schematic runs
plots:
	for corner in tt slow fast; do signoff sim $(CONFIG) sweep --corner $$corner --out build/plot_sweep_$$corner || exit 1; done
	signoff sim $(CONFIG) startup --corner slow --samples 0 --out build/plot_startup
	$(PLOT_PYTHON) doc/plots.py bands build/plot_sweep_tt build/plot_sweep_slow build/plot_sweep_fast
	$(PLOT_PYTHON) doc/plots.py startup build/plot_startup
