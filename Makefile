PYTHON ?= python3
CONFIG = signoff/kokab.toml
BENCH ?= function
CORNER ?= tt

.PHONY: setup tables bench signoff test plots trim-bank sweep-codes crossings

setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib

tables:
	$(PYTHON) tables/generate.py

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q

plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

# OUTSIDE CI
trim-bank:
	$(PYTHON) benches/blocks/trim_bank.py $(CORNER)

sweep-codes:
	PYTHONPATH=. $(PYTHON) sweeps/codes.py fast_cold slow_cold_lowrc

crossings:
	PYTHONPATH=. $(PYTHON) sweeps/crossings.py
