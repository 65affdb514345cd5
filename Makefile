# DOGIF: sizing tables, benches at typical, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/dogif.toml
TYPICAL := ac hd3 noise power loop midloop startup tone

.PHONY: all setup sizing typical test signoff clean

all: typical

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

sizing: setup
	$(PYTHON) sizing/gmid.py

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
