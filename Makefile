# ==============================================================================
# Makefile   benches, lane runs, logic, model and sign-off of aloft-trio
# ==============================================================================

SHELL   := /bin/bash
VENV    := .venv
PYTHON  ?= $(VENV)/bin/python
CORNER  ?= tt
CHAN    ?= b_long_2cm
BENCH   ?= delay
CONFIG  := signoff/lane.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP   := $(VENV)/.installed
LAYOUT  := build/layout/delay_line.gds
EXTRACT := build/extracted/delay_line.spice
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# The same arithmetic on every x86-64 machine: NumPy's AVX-512 kernels and
# OpenBLAS's per-processor kernels round differently, and the training's
# choices of code and trim rest on such sums, so both keep to the AVX2 kernels
# and OpenBLAS to one thread
export NPY_DISABLE_CPU_FEATURES := X86_V4 AVX512_ICL AVX512_SPR
export OPENBLAS_CORETYPE        := Haswell
export OPENBLAS_NUM_THREADS     := 1

.PHONY: check test signoff layout lane lane-ac lane-search lane-crossings train idle logic model \
        flow flow-image bench channel plots datasheet venv clean

# ------------------------------------------------------------------------------
# Test command: the project's tests, then every sign-off configuration
# ------------------------------------------------------------------------------

check: test signoff

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole, and the first failure is kept as the status.
# bash's time gives each configuration's wall time and the CPU time of every
# process under it, and scripts/run_times.py each bench's.
signoff: $(STAMP) $(LAYOUT)
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    TIMEFORMAT="== $$config: %R s wall, %U s user and %S s system CPU"; \
	    time PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	done; \
	$(PYTHON) scripts/run_times.py build/signoff || echo "signoff: no table of bench times"; \
	exit $$status

# ------------------------------------------------------------------------------
# Drawn delay line: layout, then its extraction for runs outside signoff
# ------------------------------------------------------------------------------

layout: $(EXTRACT)

$(LAYOUT): layout/delay_line.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/delay_line.py -rd gds=$@

$(EXTRACT): $(LAYOUT) circuits/delay_line.sp signoff/delay_line.toml
	signoff extract signoff/delay_line.toml delay_line

# ------------------------------------------------------------------------------
# Lane on transistors, one corner
# ------------------------------------------------------------------------------

lane: $(STAMP) $(EXTRACT)
	$(PYTHON) scripts/lane.py --corner $(CORNER) --chan $(CHAN)

lane-ac: $(STAMP) $(EXTRACT)
	$(PYTHON) scripts/lane.py --corner $(CORNER) --chan ac_long --training-only

# Training searched on the transistors themselves, to compare with the logic's codes
lane-search: $(STAMP) $(EXTRACT)
	$(PYTHON) scripts/lane.py --corner $(CORNER) --chan $(CHAN) --search

# PRBS at the four crossings of ss and ff with temperature and supply
lane-crossings: $(STAMP) $(EXTRACT)
	$(PYTHON) scripts/lane_crossings.py --chan $(CHAN)

# ------------------------------------------------------------------------------
# Logic and model
# ------------------------------------------------------------------------------

# The logic under cocotb against the model with the nominal figures of tests/cases
train: $(STAMP)
	$(PYTHON) tb/run_logic.py --build build/train \
	    --cases skew_sweep,step_sweep,beyond_range,zq_limits,training_entry,divider_phase,handshake,trim_search,trim_beyond

idle: $(STAMP)
	$(PYTHON) tb/run_logic.py --build build/idle --cases idle_wake

logic: $(STAMP)
	$(PYTHON) tb/logic_bench.py

model: $(STAMP) $(EXTRACT)
	$(PYTHON) scripts/model_bench.py --corner $(CORNER)

# The logic through the stock OpenROAD flow; flow-image draws the last run
flow:
	python3 flow/run_flow.py

flow-image:
	python3 flow/run_flow.py --image doc/logic_routed.png

bench: $(LAYOUT)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Generated files and set-up
# ------------------------------------------------------------------------------

channel: $(STAMP)
	$(PYTHON) channel/flex.py --all

RUN ?= build/lane/tt_b_long_2cm

plots: $(STAMP) $(LAYOUT)
	$(PYTHON) scripts/plot_lane.py $(RUN) --run "make lane CORNER=$(CORNER) CHAN=$(CHAN), extracted delay lines"
	$(PYTHON) channel/plot_loss.py
	$(KLAYOUT) -r layout/delay_line.py -rd gds=build/layout/plot.gds -rd png=doc/layout_delay_line.png

# From the last sign-off run in build/signoff (make signoff); RUN_NAME names it
RUN_NAME ?=

datasheet: $(STAMP)
	$(PYTHON) scripts/datasheet.py $(if $(RUN_NAME),--run "$(RUN_NAME)")

venv: $(STAMP)

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
