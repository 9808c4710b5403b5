# seventh-rail

VENV := build/venv
PYTHON ?= $(VENV)/bin/python
PYTHON_EXE ?= python3
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
CONFIG := signoff/seventh_rail.toml

.PHONY: all setup check sim signoff clean layout drc lvs pex layout-png crossings model flow datasheet

all: build/controller.sp build/layout/core.gds

# Install the Python packages of the scripts
setup: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest matplotlib

# Synthesise the controller to kit cells
# Yosys does not expand environment variables, so the kit path is filled in first. ABC hangs
# under a long TMPDIR, so yosys gets a short one of its own.
build/controller.json: rtl/controller.sv synth/controller.ys
	mkdir -p build
	sed 's#$$PDK_ROOT#$(PDK_ROOT)#g' synth/controller.ys | TMPDIR=$$(TMPDIR= mktemp -d) yosys -q -l build/controller_synth.log -s /dev/stdin

build/controller.sp: build/controller.json tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py build/controller.json -o $@

# Run the tests of the project's own scripts
check: setup
	$(PYTHON) -m pytest -q tests

# Step the rail across one code's thresholds, whole macro
sim: setup all
	$(PYTHON) tools/macro_sim.py --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

# Fit the real-number model at one sign-off corner (tt, ss_cold or ff_hot)
# The fitted parameters and the 64 trip points are left in build/model/CORNER/.
MODEL_RUN = build/model/$(CORNER)/run/spec/model/$(CORNER)

model: setup all
	rm -rf build/model/$(CORNER)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)/run
	cp $(MODEL_RUN)/parameters.json $(MODEL_RUN)/trip_points.csv $(MODEL_RUN)/model.plusargs build/model/$(CORNER)/

# Place and route the controller with the stock OpenROAD flow
flow:
	python3 tools/flow.py

signoff: setup all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

# Write the datasheet and its figures from the last sign-off run and the model at three corners
# A fresh clone has neither, so the sign-off run and each missing model fit are made first.
MODEL_CORNERS := tt ss_cold ff_hot

datasheet: setup
	test -f build/signoff/seventh_rail/report.json || $(MAKE) signoff
	for corner in $(MODEL_CORNERS); do \
	    test -f build/model/$$corner/parameters.json || $(MAKE) model CORNER=$$corner || exit 1; \
	done
	$(PYTHON) tools/datasheet.py build/signoff/seventh_rail build/model

# Draw the core and check it with the sign-off's own DRC, LVS and extraction
CORE_GDS := build/layout/core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py tools/banks.py tools/gen_cap_array.py
	$(PYTHON_EXE) layout/core.py

drc: $(CORE_GDS)
	signoff run signoff/core.toml --only drc

lvs: $(CORE_GDS)
	signoff run signoff/core.toml --only lvs

pex: $(CORE_GDS)
	signoff extract signoff/core.toml core

layout-png: $(CORE_GDS)
	klayout -zz -r layout/png.py -rd gds=$(CORE_GDS) -rd png=doc/figures/core_layout.png

# Run each block's shortest bench at the crossings of doc/crossings.md
CROSSING_BENCHES := core_transfer comparator phase_gen_check controller_check trip
CROSSING_CORNERS := ss_cold ff_hot_low_supply ff_high_rc ss_low_rc
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: setup all
	rm -rf build/crossings
	$(MAKE) $(CROSSING_RUNS)

build/crossings/%.log:
	mkdir -p build/crossings
	run=$*; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/crossings.toml $${run%%.*} --corner $${run#*.} \
	    --samples 0 --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@

clean:
	rm -rf build
