# DOGIF: sizing tables, layout, benches at typical, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/dogif.toml
SCHEMATIC_CONFIG := signoff/dogif_schematic.toml
TYPICAL := ac hd3 noise power loop midloop startup tone divider follower iccii_ac model

CELLS := swbank biasmir iccii

.PHONY: all setup sizing layout rules pictures typical crossings test signoff clean model records schematic wireload

all: typical

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

sizing: setup
	$(PYTHON) sizing/gmid.py

layout: setup
	$(PYTHON) layout/draw.py $(CELLS)

# The conveyor's schematic for simulation: its devices with the drawn cell's wire loads.
# LVS reads circuit/iccii.spice alone, which can hold no ideal capacitor.
schematic: build/schematic/iccii.spice

build/schematic/iccii.spice: circuit/iccii.spice circuit/iccii_wires.inc layout/wireload.py
	$(PYTHON) layout/wireload.py merge iccii circuit/iccii.spice circuit/iccii_wires.inc --output $@

# Remakes the wire loads from the drawn conveyor's extraction; commit the result.
wireload: layout
	signoff extract signoff/iccii.toml iccii
	$(PYTHON) layout/wireload.py estimate iccii build/extracted/iccii.spice circuit/iccii.spice --output circuit/iccii_wires.inc

# Measures the files that make layout last wrote.
rules: setup
	$(PYTHON) layout/rules.py $(CELLS:%=build/layout/%.gds)

# The pictures under doc/ are committed; remake them after a layout change.
pictures: layout
	@for cell in $(CELLS); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png -r layout/picture.py || exit 1; \
	done

# One run of each main bench at tt, no mismatch samples. A missed row is printed and the
# loop goes on; only a bench that gives no figures at all stops the target.
# Each run is CONFIG:BENCH:FOLDER.
TYPICAL_RUNS := $(foreach bench,$(TYPICAL),$(CONFIG):$(bench):$(bench)) $(SCHEMATIC_CONFIG):ac:ac_schematic

typical: setup layout schematic model logic
	@failed=""; \
	for run in $(TYPICAL_RUNS); do \
	  config=$${run%%:*}; rest=$${run#*:}; bench=$${rest%%:*}; folder=$${rest#*:}; \
	  out=$$(signoff sim $$config $$bench --corner tt --samples 0 --out build/typical/$$folder 2>&1); \
	  echo "$$out"; \
	  echo "$$out" | head -n 1 | grep -Eq "^$$bench tt: [A-Za-z0-9_]+=" || failed="$$failed $$folder"; \
	done; \
	if [ -n "$$failed" ]; then echo "benches that did not run:$$failed"; exit 1; fi

# Outside CI: each block's shortest bench at the crossings, into crossings/results.md.
crossings: setup layout
	$(PYTHON) crossings/run.py

# Control logic: the RTL for d_cosim, and the stock OpenROAD flow into build/flow
.PHONY: logic flow

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/dogif_ctrl.vvp rtl/dogif_ctrl.sv

flow:
	flow/run.sh

# The conveyor's behavioural model, which the model bench loads.
model: build/model/iccii.osdi

build/model/iccii.osdi: model/iccii.va
	mkdir -p build/model
	openvaf model/iccii.va -o $@

# Outside CI: the model's fit and both ranges at every process, supply and temperature, into records/results.md.
records: setup layout model
	$(PYTHON) records/run.py

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup sizing layout schematic model logic
	signoff run $(CONFIG)
	signoff run $(SCHEMATIC_CONFIG)

clean:
	rm -rf build

# Datasheet plots from the last sign-off run, into doc/.
.PHONY: plots
plots: setup
	$(PYTHON) doc/plots.py build/signoff/dogif
