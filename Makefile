# udslice build

PYTHON3 ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build

.PHONY: views lef test signoff clean

# Python environment, made on first use
$(VENV)/ready: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Slice views: GDS, CDL and LEF under build/
views: $(VENV)/ready
	$(PYTHON) -m udslice build --out $(BUILD)

# Committed LEF, renewed from the built one
lef: views
	cp $(BUILD)/lef/*.lef lef/

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/udslice.toml

clean:
	rm -rf $(BUILD)
