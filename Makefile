SHELL = /bin/bash
PYTHON ?= python3
CONFIG = signoff/vref.toml

.PHONY: test run pytest rules netlists clean

# Sign-off verdict is the last line that signoff prints; only SIGNOFF PASS is signed off.
test: pytest
	@mkdir -p build
	signoff run $(CONFIG) -j 8 2>&1 | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

run:
	signoff sim $(CONFIG) trim --corner tt --samples 0

# LU.b and wide-line space, measured on the drawn core
rules:
	$(PYTHON) layout/rules.py build/gds/vref_core.gds vref_core

netlists:
	$(PYTHON) cells/vref_kdac.py

clean:
	rm -rf build .pytest_cache
