PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG = signoff/kokab.toml
BENCH ?= function
CORNER ?= tt

.PHONY: setup tables layout rules bench signoff test datasheet trim-bank sweep-codes crossings im3-tones mismatch-100 headroom

setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib gdstk

layout:
	$(PYTHON) layout/ota_core.py

rules:
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/ota_core.gds
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/ota_core_a2.gds

tables:
	$(PYTHON) tables/generate.py

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q

datasheet:
	PYTHONPATH=. $(PYTHON) doc/datasheet.py $(COMMIT)

# OUTSIDE CI
trim-bank:
	$(PYTHON) benches/blocks/trim_bank.py $(CORNER)

sweep-codes:
	PYTHONPATH=. $(PYTHON) sweeps/codes.py fast_cold slow_cold_lowrc

crossings:
	PYTHONPATH=. $(PYTHON) sweeps/crossings.py

im3-tones:
	PYTHONPATH=. $(PYTHON) sweeps/im3_tones.py tt slow_hot

mismatch-100:
	mkdir -p build
	signoff sim $(CONFIG) mismatch --corner tt --samples 100 > build/mismatch_100_tt.log
	signoff sim $(CONFIG) mismatch --corner slow_cold --samples 100 > build/mismatch_100_slow_cold.log

headroom: layout
	signoff extract $(CONFIG) ota_core
	signoff extract $(CONFIG) ota_core_a2
	PYTHONPATH=. $(PYTHON) doc/headroom.py
