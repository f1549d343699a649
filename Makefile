PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all setup netlists schematic layout pex views size test pytest signoff clean

all: netlists layout pex

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# build/cells holds the fresh netlist; signoff's rebuilt check holds the committed copy to it
netlists: setup
	$(PY) -m kahtune.netlist

schematic: netlists
	cp build/cells/vco_core.spice cells/vco_core.spice

layout: setup
	$(PY) -m kahtune.layout.vco_core

pex: setup
	$(PY) -m kahtune.pex

size: schematic
	$(PY) -m kahtune.size

pytest: setup
	$(PY) -m pytest -q

signoff: netlists layout pex
	signoff run signoff/vco.toml

test: pytest signoff

clean:
	rm -rf build
