PDK_ROOT ?= /opt/pdk
export PDK_ROOT

DESIGN = designs/tia_hand.json
PYTHON = .venv/bin/python
VENV = .venv/.installed

.PHONY: all venv netlist layout signoff vgs-check tables test clean

# each study in studies/ brings its own target
-include studies/*/study.mk

all: venv netlist layout signoff

venv: $(VENV)

$(VENV): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

netlist: $(VENV)
	$(PYTHON) -m nipsizer mismatch-rows --limits signoff/tia.limits.toml -o signoff/parts/tia_mismatch.toml
	$(PYTHON) -m nipsizer netlist $(DESIGN) -o cells/tia.spice --bias cells/tia_bias.spice --vgs benches/vgs.sp

layout: build/gds/tia.gds

build/gds/tia.gds: $(VENV) $(DESIGN) signoff/tia.limits.toml $(wildcard nipsizer/*.py nipsizer/layout/*.py)
	$(PYTHON) -m nipsizer layout $(DESIGN) -o $@

signoff: netlist layout
	signoff run signoff/tia.toml

vgs-check: $(VENV) layout
	$(PYTHON) -m nipsizer vgs-check --design $(DESIGN)

# JOBS=N runs N decks at a time instead of one per core
tables: $(VENV)
	$(PYTHON) -m nipsizer tables --limits signoff/tia.limits.toml -o build/tables $(if $(JOBS),--jobs $(JOBS))

test: $(VENV)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build/gds build/sim build/signoff build/studies build/tables build/benchmarks .pytest_cache
	find nipsizer tests studies -name __pycache__ -type d -prune -exec rm -rf {} +
