PDK_ROOT ?= /opt/pdk
export PDK_ROOT

DESIGN = designs/tia.json
HAND = designs/tia_hand.json
PYTHON = .venv/bin/python
VENV = .venv/.installed
HDL21_PYTHON = .venv-hdl21/bin/python
HDL21_VENV = .venv-hdl21/.installed
KPEX_PYTHON ?= python3.13
KPEX = .venv-kpex/bin/kpex
KPEX_VENV = .venv-kpex/.installed

# hdl21 7.0.0 and its pinned pydantic_core install on python 3.11 and 3.12 only, so the first interpreter
# below 3.13 that can make a venv is taken unless HDL21_BASE is given
ifeq ($(origin HDL21_BASE),undefined)
HDL21_BASE := $(shell for python in python3.12 python3.11 python3; do \
	$$python -c 'import sys, venv; sys.exit(sys.version_info[:2] >= (3, 13))' > /dev/null 2>&1 && { echo $$python; break; }; \
	done)
endif
HDL21_MISSING = the Hdl21 rebuild did not run: no python3.12, python3.11 or python3 below 3.13 with venv is on PATH, \
	and hdl21 7.0.0 does not install on Python 3.13

# the header line records this command, so both writers give the same file
NETLIST_COMMAND = make netlist DESIGN=$(DESIGN)

# the main job comes first, whatever the studies included below define
.DEFAULT_GOAL := all

.PHONY: all venv venv-hdl21 venv-kpex size netlist netlist-hdl21 layout tile guard-ring antenna signoff vgs-check tables test clean

# each study in studies/ brings its own target
-include studies/*/study.mk

all: venv $(if $(HDL21_BASE),venv-hdl21) $(DESIGN) netlist layout tile signoff

venv: $(VENV)

$(VENV): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# hdl21 pins its own pydantic, so it lives in a second environment; it needs python 3.12 or older
venv-hdl21: $(HDL21_VENV)

$(HDL21_VENV): nipsizer/generators/requirements.txt
ifeq ($(HDL21_BASE),)
	@echo "venv-hdl21: $(HDL21_MISSING)" >&2; exit 1
else
	$(HDL21_BASE) -m venv .venv-hdl21
	$(HDL21_PYTHON) -m pip install --quiet -r nipsizer/generators/requirements.txt
	touch $@
endif

# klayout-pex needs python 3.12 or later, so it lives in a third environment
venv-kpex: $(KPEX_VENV)

$(KPEX_VENV): nipsizer/pex/requirements.txt
	$(KPEX_PYTHON) -m venv .venv-kpex
	.venv-kpex/bin/python -m pip install --quiet -r nipsizer/pex/requirements.txt
	touch $@

# the committed winner is kept; 'make size' runs the search again and rewrites it
# the signed-off point, when there is one, and the hand-sized point are mapped into the space and tried first
SEARCH = nipsizer size tia --trials 2000 --seed 7 --jobs 6 --batch 6 --hand $(HAND) -o $(DESIGN) \
	$(foreach point,$(wildcard $(DESIGN)) $(HAND),--enqueue $(point))

$(DESIGN):
	$(MAKE) size

size: $(VENV) tables
	rm -f build/search/tia*.journal build/search/tia*.journal.lock
	$(PYTHON) -m $(SEARCH)

# cells/tia.spice comes from the plain writer, so that the rebuilt check sets Hdl21's netlist beside it
netlist: $(VENV)
	$(PYTHON) -m nipsizer mismatch-rows --limits signoff/tia.limits.toml -o signoff/parts/tia_mismatch.toml
	$(PYTHON) -m nipsizer netlist $(DESIGN) -o cells/tia.spice --bias cells/tia_bias.spice --vgs benches/vgs.sp --command '$(NETLIST_COMMAND)'

# the rebuilt check of the sign-off compares this with cells/tia.spice; without an interpreter for Hdl21 the
# plain writer stands in, and says so
ifeq ($(HDL21_BASE),)
netlist-hdl21: $(VENV)
	@echo "netlist-hdl21: $(HDL21_MISSING); build/cells/tia.spice is the plain writer's"
	mkdir -p build/cells
	$(PYTHON) -m nipsizer netlist $(DESIGN) -o build/cells/tia.spice --bias build/cells/tia_bias.spice --command '$(NETLIST_COMMAND)'
else
netlist-hdl21: $(HDL21_VENV)
	mkdir -p build/cells
	$(HDL21_PYTHON) -m nipsizer.generators.tia $(DESIGN) -o build/cells/tia.spice --command '$(NETLIST_COMMAND)'
endif

layout: build/gds/tia.gds

build/gds/tia.gds: $(VENV) $(DESIGN) signoff/tia.limits.toml $(wildcard nipsizer/*.py nipsizer/layout/*.py)
	mkdir -p $(@D)
	$(PYTHON) -m nipsizer layout $(DESIGN) -o $@

# two channels at the row pitch, for the sign-off's DRC and LVS of the abutment
tile: build/gds/tia_tile2.gds

build/gds/tia_tile2.gds: build/gds/tia.gds nipsizer/layout/tile.py
	mkdir -p $(@D)
	$(PYTHON) -m nipsizer tile build/gds/tia.gds -o $@

# the n-tap ring of the pair and its dummies, and the p-tap rings of its load, of the input devices' rows
RINGS = --ring ntap:vdd:m3,m4,dummy_pair --ring ptap:vss:m5,m6 --ring ptap:vss:m8,m1,m9 --ring ptap:vss:m2

guard-ring: layout
	$(PYTHON) -m nipsizer guard-ring build/gds/tia.gds $(RINGS)

# the kit's antenna deck on the cell and the tile
LAYOUTS = build/gds/tia.gds build/gds/tia_tile2.gds

antenna: $(VENV) $(LAYOUTS)
	$(PYTHON) -m nipsizer antenna $(LAYOUTS)

signoff: netlist netlist-hdl21 layout tile
	signoff run signoff/tia.toml

vgs-check: $(VENV) layout
	$(PYTHON) -m nipsizer vgs-check --design $(DESIGN)

# JOBS=N runs N decks at a time instead of one per core
tables: $(VENV)
	$(PYTHON) -m nipsizer tables --limits signoff/tia.limits.toml -o build/tables $(if $(JOBS),--jobs $(JOBS))

ifeq ($(HDL21_BASE),)
test: $(VENV)
	@echo "test: $(HDL21_MISSING); its tests are skipped"
	NIPSIZER_SKIP_HDL21=1 NIPSIZER_SKIP_HDL21_REASON="$(HDL21_MISSING)" $(PYTHON) -m pytest -q -rs
else
test: $(VENV) $(HDL21_VENV)
	$(PYTHON) -m pytest -q -rs
endif

clean:
	rm -rf build/antenna build/cells build/gds build/sim build/signoff build/studies build/tables build/benchmarks .pytest_cache
	find nipsizer tests studies -name __pycache__ -type d -prune -exec rm -rf {} +
