# rebcon: make (main job at tt), make test (tests and sign-off), recorded runs under runs/

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main test pytest signoff codes noise-contrib mismatch crossings compression eye15 psr-paths plots setup clean

all: model main

setup:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet -r requirements.txt
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }

main: setup model
	$(PYTHON) -m rebcon.report main tt

test: pytest layout signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout model
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# recorded runs, results committed under runs/
codes: setup
	$(PYTHON) -m rebcon.report codes

noise-contrib: setup
	$(PYTHON) -m rebcon.report noise ff_hot

mismatch: setup
	$(PYTHON) -m rebcon.report mismatch

crossings: setup
	$(PYTHON) -m rebcon.report crossings

compression: setup model
	$(PYTHON) -m rebcon.report compression

eye15: setup model
	$(PYTHON) -m rebcon.report eye15

psr-paths: setup model layout
	$(PYTHON) -m rebcon.report psr_paths

plots: setup model layout
	$(PYTHON) -m rebcon.plots

clean:
	rm -rf build

# the Verilog-A model, compiled for ngspice
.PHONY: model
model: build/osdi/rebcon.osdi

build/osdi/rebcon.osdi: models/rebcon.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# every drawn cell's GDS under build/gds, from its KLayout script
LAYOUT_CELLS := rcomp ccii
.PHONY: layout
layout:
	@mkdir -p build/gds
	@for cell in $(LAYOUT_CELLS); do echo "klayout layout/$$cell.py"; KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/$$cell.py || exit 1; done
