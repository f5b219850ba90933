# ------------------------------------------------------------------------
# Makefile  builds, simulates and signs off gazlna
# ------------------------------------------------------------------------

PYTHON ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python

export PATH := $(abspath $(VENV))/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac sp tran iip3 interstage

.PHONY: setup run test pytest signoff sizing lm-sweep clean

# ---------------------------------------------------------------- set-up
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	touch $@

setup: $(VENV)/.installed

# ---------------------------------------------------------------- main job
# Every bench once at the typical corner, on the schematic.
run: setup
	signoff sim signoff/gazlna.toml $(BENCHES) --corner tt --samples 0 --out build/run
	@cat build/run/spec/table.md

# ---------------------------------------------------------------- tests
test: setup pytest signoff
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ---------------------------------------------------------------- design
sizing: setup
	$(PY) scripts/gmid_sweep.py
	$(PY) scripts/size.py

lm-sweep: setup
	$(PY) scripts/lm_sweep.py
	$(PY) scripts/lm_sweep.py --without-pi --lm 0 --out build/lm_sweep_plain

clean:
	rm -rf build
