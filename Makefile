# udslice build

PYTHON3 ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build

.PHONY: views lef extracted models commit-models between puf-study read-bench test bench-route bench-macro macro-bench macro rails peer-venv peer signoff clean

# Python environment, made on first use
$(VENV)/ready: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The peer, ihp-gdsfactory 2.0.1 in a Python 3.12 environment of its own, used by make peer and nothing else
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
PEER := .venv-peer
UV := $(VENV)/bin/uv

$(PEER)/ready: $(VENV)/ready
	$(PYTHON) -m pip install --quiet --disable-pip-version-check uv==0.13.15
	$(UV) venv --quiet --python $(PYTHON312) $(PEER)
	VIRTUAL_ENV=$(PEER) UV_CACHE_DIR=$(BUILD)/uv $(UV) pip install --quiet 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf
	VIRTUAL_ENV=$(PEER) UV_CACHE_DIR=$(BUILD)/uv $(UV) pip install --quiet --no-deps ihp-gdsfactory==2.0.1
	touch $@

peer-venv: $(PEER)/ready

# Slice views: GDS, CDL and LEF under build/, and the macros that signoff judges under build/macro
MACROS := 4x8 3x9

views: $(VENV)/ready
	$(PYTHON) -m udslice build --out $(BUILD)
	for size in $(MACROS); do \
		$(PYTHON) -m udslice macro --rows $${size%x*} --cols $${size#*x} --out $(BUILD)/macro || exit 1; \
	done

# One macro of any size: make macro ROWS=16 COLS=32
ROWS ?= 4
COLS ?= 8

macro: $(VENV)/ready
	$(PYTHON) -m udslice macro --rows $(ROWS) --cols $(COLS) --out $(BUILD)/macro

# Committed LEF, renewed from the built one
lef: views
	cp $(BUILD)/lef/*.lef lef/

# The read benches of the macros that signoff judges, committed in benches/
macro-bench: $(VENV)/ready
	$(PYTHON) -m udslice macro-bench --rows 4 --cols 8 --out benches/macro_read.sp
	$(PYTHON) -m udslice macro-bench --rows 3 --cols 9 --out benches/macro_read_3x9.sp

# Signal shapes on a rail band or the strap track, in every slice and the macro
rails: views
	$(PYTHON) -m udslice rails --views $(BUILD) --macros $(MACROS)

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

# Every primitive against the peer cell of equal parameters, with the DRC of rsil and cmim, written to reports/
peer: $(PEER)/ready
	$(PYTHON) -m udslice peer --peer-python $(PEER)/bin/python --out $(BUILD)/peer --report reports/peer.md

# The tests compare the committed Liberty with second simulations of the extracted netlists
test: extracted
	$(PYTHON) -m pytest tests

# Router benchmark: time and tracks of large channels, written under build/bench
bench-route: $(VENV)/ready
	$(PYTHON) benchmarks/route.py

# Macro benchmark: time and area per bit of the 4 by 8 and 16 by 32 macros and of 64 rows at the widest row that row_drv drives, written under build/bench
bench-macro: $(VENV)/ready
	$(PYTHON) benchmarks/macro.py

# Sign-off reads the built LEF, Liberty and Verilog beside the committed ones
signoff: models
	signoff run signoff/udslice.toml

clean:
	rm -rf $(BUILD)
