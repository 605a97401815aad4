# the tests' Python: python3 where it has NumPy and pytest, else a virtual environment under build/,
# since pip may not install into a Python that the distribution manages
VENV := build/venv
PYTHON ?= $(shell python3 -c "import numpy, pytest" 2>/dev/null && echo python3 || echo $(VENV)/bin/python)
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gmc_filter.toml
CORNER ?= tt
# the benches that are plain decks, each run alone at one corner by its own target
DECKS := range vti_step vs_step startup dc cmfb cm_kick cell vsd_step

.PHONY: all build deps plot-deps layout plots datasheet model model-records typical signoff test latched logic flow clean $(DECKS)

all: build

build: deps build/osc_check.vvp layout

layout: build/gds/gm_cell.gds build/extracted/gm_cell.merged.spice

build/gds/gm_cell.gds: layout/gm_cell.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gm_cell.py

# magic's extraction through signoff, with the fingers merged for simulation
build/extracted/gm_cell.merged.spice: build/gds/gm_cell.gds layout/merge_units.py spice/gm_cell.spice
	$(SIGNOFF) extract signoff/gm_cell.toml gm_cell
	python3 layout/merge_units.py build/extracted/gm_cell.spice $@

# the committed picture of the layout
plots: build/gds/gm_cell.gds
	klayout -zz -r layout/plot.py

build/osc_check.vvp: rtl/osc_check.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the datasheet's table and plots from a whole sign-off run, named by LABEL
RUN ?= build/signoff/gmc_filter
LABEL ?= the sign-off run in $(RUN)
datasheet: plot-deps
	$(VENV)/bin/python doc/datasheet.py $(RUN) "$(LABEL)"

# the model bench at one corner, and the model's records that are too long for CI
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

model-records:
	python3 benches/model_records.py

plot-deps: deps
	@test -x $(VENV)/bin/python || python3 -m venv --system-site-packages $(VENV)
	@$(VENV)/bin/python -c "import numpy, matplotlib" 2>/dev/null || $(VENV)/bin/python -m pip install --quiet numpy matplotlib

typical: build
	$(SIGNOFF) sim $(CONFIG) response --corner tt
	$(SIGNOFF) sim $(CONFIG) thd_500k --corner tt --samples 0

# the controller's logic bench in Verilator and its reset test in Icarus
logic:
	python3 benches/logic_bench.py

# the stock OpenROAD flow on the controller, in build/flow
flow:
	bash flow/run_flow.sh

signoff: build
	$(SIGNOFF) run $(CONFIG)

# one deck at one corner, as in make range CORNER=ss_cold
$(DECKS): build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# the range deck on a copy whose operating points continue from the last one, which at ss_cold
# reaches the latched state; the deck must print the offsets and no fc_high_khz there, and its
# post must find the operating points that did not start up from zero
LATCHED := build/latched
LATCHED_RUN := $(LATCHED)/build/signoff/gmc_filter.sim.range/spec/range/ss_cold
LATCHED_LOG := $(LATCHED_RUN)/run.log
latched: build
	rm -rf $(LATCHED) && mkdir -p $(LATCHED)/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(LATCHED)
	cp -r build/gds build/extracted build/osc_check.vvp $(LATCHED)/build/
	cd $(LATCHED) && patch -p1 --quiet < tests/cases/range_latched.patch
	-cd $(LATCHED) && $(SIGNOFF) sim $(CONFIG) range --corner ss_cold > range.log 2>&1
	grep "^offset_._400mv_mv" $(LATCHED_LOG)
	grep "^fc_high_khz not printed" $(LATCHED_LOG)
	! grep -q "^fc_high_khz =" $(LATCHED_LOG)
	grep -q "did not take its operating point from the start-up transient" $(LATCHED_RUN)/post.log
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
