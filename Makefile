# ==============================================================================
# Makefile   benches, lane runs, tests and sign-off of aloft-trio
# ==============================================================================

PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
CORNER ?= tt
CHAN   ?= b_long_2cm
BENCH  ?= delay
CONFIG := signoff/lane.toml

.PHONY: check test signoff lane lane-ac bench channel plots venv clean

# ------------------------------------------------------------------------------
# Test command: the project's tests, then the whole sign-off run
# ------------------------------------------------------------------------------

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Lane and benches, one corner
# ------------------------------------------------------------------------------

lane:
	$(PYTHON) scripts/lane.py --corner $(CORNER) --chan $(CHAN)

lane-ac:
	$(PYTHON) scripts/lane.py --corner $(CORNER) --chan ac_long --training-only

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

channel:
	$(PYTHON) channel/flex.py --all

venv:
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

clean:
	rm -rf build

RUN ?= build/lane/tt_b_long_2cm

plots:
	$(PYTHON) scripts/plot_lane.py $(RUN) --run "make lane CORNER=$(CORNER) CHAN=$(CHAN), schematic"
	$(PYTHON) channel/plot_loss.py
