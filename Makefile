SHELL = /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/vref.toml
CORE = signoff/vref_core.toml
PLOT_RUNS = build/plots
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: test run pytest rules netlists layout layout-png crossings plots clean

# Each configuration's verdict is the last line that signoff prints; only SIGNOFF PASS is signed off.
test: pytest layout rules
	@mkdir -p build
	signoff run $(CORE) -j 8 2>&1 | tee build/signoff_core.log; status=$${PIPESTATUS[0]}; \
	signoff run $(CONFIG) -j 8 2>&1 | tee build/signoff.log; status=$$(( status | $${PIPESTATUS[0]} )); \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

run:
	signoff sim $(CONFIG) trim --corner tt --samples 0

# LU.b and wide-line space, measured on the drawn core
rules:
	$(PYTHON) layout/rules.py build/gds/vref_core.gds vref_core

# Crossings of the supply, temperature and passive corners, run once outside CI
crossings: layout
	signoff sim benches/crossings.toml crossing startup_fast slope loop -j 8

# Datasheet plots in doc/, drawn from fresh runs that stay in build/
plots: layout
	@echo "Simulating into $(PLOT_RUNS)"
	OMP_NUM_THREADS=1 signoff sim $(CONFIG) startup_fast startup_slow loop trim model -j 3 --out $(PLOT_RUNS)
	$(PYTHON) doc/plots.py $(PLOT_RUNS)

netlists:
	$(PYTHON) cells/vref_kdac.py

layout:
	$(KLAYOUT) layout/vref_core.py

# doc/vref_core.png is generated from the layout and committed with its generator
layout-png: layout
	$(KLAYOUT) layout/vref_core_png.py

clean:
	rm -rf build .pytest_cache
