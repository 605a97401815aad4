# the tests' Python: python3 where it has NumPy and pytest, else a virtual environment under build/,
# since pip may not install into a Python that the distribution manages
VENV := build/venv
PYTHON ?= $(shell python3 -c "import numpy, pytest" 2>/dev/null && echo python3 || echo $(VENV)/bin/python)
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gmc_filter.toml
CORNER ?= tt
# the benches that are plain decks, each run alone at one corner by its own target
DECKS := cmfb cm_kick cell vsd_step

.PHONY: all build deps layout plots typical signoff test latched clean $(DECKS)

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

$(DECKS): build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# the range bench on a copy whose operating points continue from the last one, which at ss_cold
# reaches the latched state; the bench must print the offsets and no fc_high_khz there
LATCHED := build/latched
LATCHED_LOG := $(LATCHED)/build/signoff/gmc_filter.sim.range/spec/range/ss_cold/command.log
latched: build
	rm -rf $(LATCHED) && mkdir -p $(LATCHED)/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(LATCHED)
	cp -r build/gds build/extracted build/osc_check.vvp $(LATCHED)/build/
	cd $(LATCHED) && patch -p1 --quiet < tests/cases/range_latched.patch
	-cd $(LATCHED) && $(SIGNOFF) sim $(CONFIG) range --corner ss_cold > range.log 2>&1
	grep "^offset_._400mv_mv" $(LATCHED_LOG)
	grep "^fc_high_khz not printed" $(LATCHED_LOG)
	! grep -q "^fc_high_khz =" $(LATCHED_LOG)
	@echo "latched start: no fc_high_khz printed"

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || { \
	    python3 -m venv --system-site-packages $(VENV) && \
	    $(VENV)/bin/python -m pip install --quiet numpy pytest; }
	@$(PYTHON) -c "import numpy, pytest"

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
