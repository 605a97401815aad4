PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gmc_filter.toml

.PHONY: all build deps layout plots typical signoff test clean

all: build

build: deps build/osc_check.vvp layout

layout: build/gds/gm_cell.gds build/extracted/gm_cell.merged.spice

build/gds/gm_cell.gds: layout/gm_cell.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gm_cell.py

# magic's extraction through signoff, with the fingers merged for simulation
build/extracted/gm_cell.merged.spice: build/gds/gm_cell.gds layout/merge_units.py spice/gm_cell.spice
	$(SIGNOFF) extract signoff/gm_cell.toml gm_cell
	$(PYTHON) layout/merge_units.py build/extracted/gm_cell.spice $@

# the committed picture of the layout
plots: build/gds/gm_cell.gds
	klayout -zz -r layout/plot.py

build/osc_check.vvp: rtl/osc_check.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

typical: build
	$(SIGNOFF) sim $(CONFIG) response --corner tt
	$(SIGNOFF) sim $(CONFIG) thd_500k --corner tt --samples 0

signoff: build
	$(SIGNOFF) run $(CONFIG)

deps:
	$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
