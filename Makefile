PDK_ROOT ?= /opt/pdk
export PDK_ROOT

DESIGN = designs/tia.json
HAND = designs/tia_hand.json
PYTHON = .venv/bin/python
VENV = .venv/.installed
HDL21_BASE = python3
HDL21_PYTHON = .venv-hdl21/bin/python
HDL21_VENV = .venv-hdl21/.installed
KPEX_PYTHON ?= python3.13
KPEX = .venv-kpex/bin/kpex
KPEX_VENV = .venv-kpex/.installed

# the header line records this command, so both writers give the same file
NETLIST_COMMAND = make netlist DESIGN=$(DESIGN)

.PHONY: all venv venv-hdl21 venv-kpex size netlist netlist-hdl21 layout tile guard-ring antenna signoff vgs-check tables test clean

# each study in studies/ brings its own target
-include studies/*/study.mk

all: venv venv-hdl21 $(DESIGN) netlist layout tile signoff

venv: $(VENV)

$(VENV): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# hdl21 pins its own pydantic, so it lives in a second environment; it needs python 3.12 or older
venv-hdl21: $(HDL21_VENV)

$(HDL21_VENV): nipsizer/generators/requirements.txt
	$(HDL21_BASE) -m venv .venv-hdl21
	$(HDL21_PYTHON) -m pip install --quiet -r nipsizer/generators/requirements.txt
	touch $@

# klayout-pex needs python 3.12 or later, so it lives in a third environment
venv-kpex: $(KPEX_VENV)

$(KPEX_VENV): nipsizer/pex/requirements.txt
	$(KPEX_PYTHON) -m venv .venv-kpex
	.venv-kpex/bin/python -m pip install --quiet -r nipsizer/pex/requirements.txt
	touch $@

# the committed winner is kept; 'make size' runs the search again and rewrites it
SEARCH = nipsizer size tia --trials 2000 --seed 7 --jobs 7 --study tia --hand $(HAND) -o $(DESIGN)

$(DESIGN):
	$(MAKE) size

size: $(VENV)
	rm -f build/search/tia.journal build/search/tia.journal.lock
	$(PYTHON) -m $(SEARCH)

# cells/tia.spice comes from the plain writer, so that the rebuilt check sets Hdl21's netlist beside it
netlist: $(VENV)
	$(PYTHON) -m nipsizer mismatch-rows --limits signoff/tia.limits.toml -o signoff/parts/tia_mismatch.toml
	$(PYTHON) -m nipsizer netlist $(DESIGN) -o cells/tia.spice --bias cells/tia_bias.spice --vgs benches/vgs.sp --command '$(NETLIST_COMMAND)'

# the rebuilt check of the sign-off compares this with cells/tia.spice
netlist-hdl21: $(HDL21_VENV)
	mkdir -p build/cells
	$(HDL21_PYTHON) -m nipsizer.generators.tia $(DESIGN) -o build/cells/tia.spice --command '$(NETLIST_COMMAND)'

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

test: $(VENV) $(HDL21_VENV)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build/antenna build/cells build/gds build/sim build/signoff build/studies build/tables build/benchmarks .pytest_cache
	find nipsizer tests studies -name __pycache__ -type d -prune -exec rm -rf {} +
