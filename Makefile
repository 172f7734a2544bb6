# udslice build

PYTHON3 ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build

.PHONY: views lef extracted models commit-models between puf-study read-bench test bench-route signoff clean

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

# Netlists that signoff extracts from the built GDS, for the characteriser
extracted: views
	signoff extract signoff/udslice.toml --to $(BUILD)/extracted

# Liberty at every corner and Verilog with specify delays, under build/
models: extracted
	$(PYTHON) -m udslice characterise --netlists $(BUILD)/extracted --out $(BUILD)/lib
	$(PYTHON) -m udslice verilog --lib $(BUILD)/lib/udslice_tt.lib --out $(BUILD)/verilog

# Committed Liberty and Verilog, renewed from the built ones
commit-models: models
	mkdir -p lib verilog
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

# Committed Liberty against ngspice between its grid points, written to reports/
between: extracted
	for corner in tt ss; do \
		$(PYTHON) -m udslice between row_drv --lib lib/udslice_$$corner.lib --corner $$corner \
			--netlists $(BUILD)/extracted --out $(BUILD)/between --report reports/between_$$corner.md || exit 1; \
	done

# Offset, idle and power-up currents of the extracted puf_bit, written to reports/
puf-study: extracted
	$(PYTHON) -m udslice puf-study --netlists $(BUILD)/extracted --out $(BUILD)/puf_study --report reports/puf_bit.md

# A puf_bit read through col_sense at every corner, written to reports/
read-bench: extracted
	$(PYTHON) -m udslice read-bench --netlists $(BUILD)/extracted --out $(BUILD)/read_bench --report reports/read_bench.md

# The tests compare the committed Liberty with second simulations of the extracted netlists
test: extracted
	$(PYTHON) -m pytest -q tests

# Router benchmark: time and tracks of large channels, written under build/bench
bench-route: $(VENV)/ready
	$(PYTHON) benchmarks/route.py

signoff: views
	signoff run signoff/udslice.toml

clean:
	rm -rf $(BUILD)
