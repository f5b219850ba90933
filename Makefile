# ------------------------------------------------------------------------
# Makefile  builds, simulates and signs off gazlna
# ------------------------------------------------------------------------

PYTHON ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python

export PATH := $(abspath $(VENV))/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1

comma      := ,
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES    := ac sp tran iip3 interstage model compression mode
SCHEMATICS := $(wildcard xschem/*.sch)

.PHONY: setup run test pytest symbols signoff sizing lm-sweep layout extract clean

# ---------------------------------------------------------------- set-up
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	touch $@

setup: $(VENV)/.installed

# ---------------------------------------------------------------- main job
# Every bench once at the typical corner, on the extracted core.
run: extract
	signoff sim signoff/gazlna.toml $(BENCHES) --corner tt --samples 0 --out build/run
	@cat build/run/spec/table.md

# ---------------------------------------------------------------- tests
test: setup symbols pytest rules signoff views-check
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

pytest: setup
	$(PY) -m pytest -q -m "not views" tests

signoff: extract
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ---------------------------------------------------------------- design
sizing: setup
	$(PY) scripts/gmid_sweep.py
	$(PY) scripts/sizing.py

lm-sweep: setup
	$(PY) scripts/lm_sweep.py
	$(PY) scripts/lm_sweep.py --without-pi --lm 0 --out build/lm_sweep_plain

# ---------------------------------------------------------------- layout
layout: setup
	$(PY) layout/lna_core.py
	$(PY) layout/lef.py

# Magic's finger-by-finger netlist, then the same fingers written back as
# the schematic's devices, one line per PCell with its ng, which is the
# view the kit's RF model describes. The view with parallel fingers merged
# by m is kept for comparison.
extract: layout
	signoff extract signoff/lna_core.toml lna_core
	$(PY) layout/merge_fingers.py --as-pcells build/extracted/lna_core.spice build/extracted/lna_core_pcells.spice
	$(PY) layout/merge_fingers.py build/extracted/lna_core.spice build/extracted/lna_core_merged.spice
	$(PY) layout/coupling.py build/extracted/lna_core_pcells.spice

# ---------------------------------------------------------------- own checks
.PHONY: rules crossings headroom en-cycle tradeoff esd safe-input

CROSSINGS_OUT ?= build/crossings

# The rule script's output is kept, so that README section 4 can be
# compared with it.
rules: layout
	$(PY) layout/rules.py build/gds/lna_core.gds > build/rules.txt; status=$$?; \
	    cat build/rules.txt; exit $$status
	$(PY) layout/rules_table.py build/rules.txt README.md

# The corner crossings take several minutes, so CI leaves them out.
crossings: extract
	$(PY) scripts/crossings.py --out $(CROSSINGS_OUT)

# Saturation margins from device probes, so on the schematic only.
headroom: setup
	signoff sim benches/crossings.toml headroom --schematic --corner ss_cold --samples 30 --out build/headroom
	@cat build/headroom/spec/table.md

# hg changed while en is low, on the extraction.
en-cycle: extract
	signoff sim benches/crossings.toml en_cycle --corner tt,ss_hot --samples 0 --out build/en_cycle -j 2
	@cat build/en_cycle/spec/table.md

# Supply power against gain, NF and S11, iref from half to twice nominal.
tradeoff: extract
	signoff sim benches/crossings.toml tradeoff --corner tt --samples 0 --out build/tradeoff
	@cat build/tradeoff/spec/tradeoff/tt/tradeoff.csv

# Peak voltages of M1 and the ESD pair's currents at +5 and +10 dBm.
esd: setup
	signoff sim benches/crossings.toml esd --schematic --corner tt --samples 0 --out build/esd
	@cat build/esd/spec/table.md

# The largest safe tone of each mode from the kit's limits, on the
# extraction, one ngspice run a corner; about a minute a level.
SAFE_CORNERS := tt,ff_cold,ss_high_cold

safe-input: extract
	signoff sim benches/crossings.toml safe_input --corner $(SAFE_CORNERS) --samples 0 -j 3 --out build/safe_input
	@for corner in $(subst $(comma), ,$(SAFE_CORNERS)); do \
	    cat build/safe_input/spec/safe_input/$$corner/safe_input.txt || exit 1; \
	done
	@cat build/safe_input/spec/table.md

clean:
	rm -rf build

# ---------------------------------------------------------------- views
.PHONY: views views-check

# Every schematic in xschem/ netlisted in batch, failing on any line of
# xschem's log beyond its start-up messages.
symbols: setup
	$(PY) -m gazlna.symbols --out build/views/xschem $(SCHEMATICS)

VIEWS_CORNERS := tt,ss_cold,ss_hot,ff_cold

# Touchstone files of the block alone with noise, both modes, every corner.
views: extract
	signoff sim benches/views.toml views --corner $(VIEWS_CORNERS) --samples 0 --out build/views/run -j 4
	$(PY) -m gazlna.views build/views/run build/views

# Read back against the ac bench of the last sign-off run.
views-check: views
	$(PY) -m pytest -q -m views tests

# ---------------------------------------------------------------- datasheet
.PHONY: datasheet

DATASHEET_RUN      ?= build/signoff/gazlna
DATASHEET_MODEL    ?= $(DATASHEET_RUN)
DATASHEET_TRADEOFF ?= build/tradeoff/spec/tradeoff/tt/tradeoff.csv

# The extracted view is read from the last sign-off run and the Touchstone
# views from the last make views, while the schematic view is simulated
# afresh on every call (about 5 minutes on 3 cores).
datasheet: setup
	@test -f $(DATASHEET_RUN)/spec/values.csv || { echo "$(DATASHEET_RUN) holds no sign-off run: run make test or make signoff first"; exit 1; }
	@test -f $(DATASHEET_TRADEOFF) || { echo "$(DATASHEET_TRADEOFF) not found: run make tradeoff first"; exit 1; }
	@test -d build/views/run/spec/views || { echo "build/views/run holds no views run: run make views first"; exit 1; }
	signoff sim -j 3 signoff/gazlna.toml $(BENCHES) --schematic --out build/datasheet/schematic
	$(PY) scripts/datasheet.py --extracted $(DATASHEET_RUN) --model $(DATASHEET_MODEL) --schematic build/datasheet/schematic --tradeoff $(DATASHEET_TRADEOFF)
