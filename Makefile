# seventh-rail

VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
CONFIG := signoff/seventh_rail.toml

.PHONY: all setup check sim signoff clean

all: build/controller.sp

# Install the Python packages of the scripts
setup: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest matplotlib

# Synthesise the controller to kit cells
# Yosys does not expand environment variables, so the kit path is filled in first.
build/controller.json: rtl/controller.sv synth/controller.ys
	mkdir -p build
	sed 's#$$PDK_ROOT#$(PDK_ROOT)#g' synth/controller.ys | TMPDIR=/tmp yosys -q -l build/controller_synth.log -s /dev/stdin

build/controller.sp: build/controller.json tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py build/controller.json -o $@

# Run the tests of the project's own scripts
check: setup
	$(PYTHON) -m pytest -q tests

# Step the rail across one code's thresholds, whole macro
sim: setup all
	$(PYTHON) tools/macro_sim.py --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

signoff: setup all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

clean:
	rm -rf build
