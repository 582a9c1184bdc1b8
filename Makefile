PYTHON ?= python3
CONFIG = signoff/vco.toml

.PHONY: main test signoff sweep startup gm varactor devices clean

# whole circuit at the typical corner, with its results table
main:
	signoff sim $(CONFIG) main --corner tt --samples 0 --out build/main
	cat build/main/spec/table.md

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

sweep startup gm devices:
	signoff sim $(CONFIG) $@ --out build/$@

varactor:
	signoff sim $(CONFIG) varactor_cv --out build/varactor

benches/devices.sp: benches/make_devices.py
	$(PYTHON) benches/make_devices.py

clean:
	rm -rf build
