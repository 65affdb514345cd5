# DOGIF: sizing tables, layout, benches at typical, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/dogif.toml
TYPICAL := ac hd3 noise power loop midloop startup tone

CELLS := swbank biasmir

.PHONY: all setup sizing layout rules pictures typical test signoff clean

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

# Measures the files that make layout last wrote.
rules: setup
	$(PYTHON) layout/rules.py $(CELLS:%=build/layout/%.gds)

# The pictures under doc/ are committed; remake them after a layout change.
pictures: layout
	@for cell in $(CELLS); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png -r layout/picture.py || exit 1; \
	done

typical: setup
	@for bench in $(TYPICAL); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
