# Column readout macro

PYTHON ?= $(CURDIR)/build/venv/bin/python
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/python

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all install tables rtl layout column test signoff pending check clean

all: tables rtl layout

# Install the packages that the build and the tests use
install:
	bash scripts/install.sh

# Sweep the sizing tables
tables: build/tables/gmid_sg13_lv_nmos.csv build/tables/switch_delay.csv

build/tables/gmid_sg13_lv_nmos.csv: scripts/gmid_tables.py python/column_readout/kit.py
	$(PYTHON) scripts/gmid_tables.py --out build/tables

build/tables/switch_delay.csv: scripts/switch_table.py python/column_readout/kit.py
	$(PYTHON) scripts/switch_table.py --out $@

# Compile the sequencer for the ngspice co-simulation
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

# Draw the block layouts from the kit's PCells, one script a block (layout/ota.py draws the OTA and the CMFB)
LAYOUT_SCRIPTS := $(filter-out layout/rows.py layout/plot.py,$(wildcard layout/*.py))
layout: $(patsubst layout/%.py,build/layout/%.gds,$(LAYOUT_SCRIPTS))

build/layout/%.gds: layout/%.py layout/rows.py
	$(PYTHON) $< --out build/layout

# The CDS layout reads its capacitor sizes from its schematic
build/layout/cds.gds: spice/cds.sp

# Run the whole column at typical and print its gain
column: all
	signoff sim signoff/column.toml column --corner tt

# Run the project's own tests
test:
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration, side by side, and print each one's output when all have finished
SIGNOFF_LOGS := build/signoff-logs
signoff: all
	@mkdir -p $(SIGNOFF_LOGS); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run -j $(JOBS) $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config exited $$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)"; status=1; }; \
	done; exit $$status

# Print the open items
pending:
	@echo "== signoff/pending"; cat signoff/pending

check: all test signoff pending

# Record the trim sweep over the process corners, outside CI
.PHONY: trim-sweep
trim-sweep: all
	$(PYTHON) scripts/trim_sweep.py

# Record the block benches at the crossings, outside CI
.PHONY: crossings
crossings: all
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build

# Run the sequencer's benches in Icarus
.PHONY: sequencer-bench sequencer-flow
sequencer-bench:
	bash tests/rtl/run.sh

# Run the kit's OpenROAD flow on the sequencer
sequencer-flow:
	$(PYTHON) flow/flow.py

# Record the model's linearity and its gain error against the trim code, outside CI
.PHONY: model-records
model-records: all
	for corner in tt slow fast; do \
	  signoff sim signoff/column.toml model --corner $$corner --samples 0 --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) scripts/model_records.py linearity --runs build/model --out build/model/records
	$(PYTHON) scripts/model_records.py trim-codes --runs build/model --out build/model/records

# Rerun the curve benches at typical and redraw the datasheet's plots, outside CI
.PHONY: datasheet-plots
CURVES := build/datasheet
datasheet-plots: all
	signoff sim signoff/column.toml stability --corner tt --samples 0 -j 1 --at curves=1 --out $(CURVES)/stability
	signoff sim signoff/column.toml settle --corner tt --samples 0 -j 1 --at curves=1 --out $(CURVES)/settle
	signoff sim signoff/column.toml psrr --corner tt --samples 0 -j 3 --at ripple_shift=-100e3,-50e3,0,50e3,100e3,133.3e3 --out $(CURVES)/psrr
	$(PYTHON) scripts/plot_loop.py $(CURVES)/stability/spec --out doc/loop_gain.png
	$(PYTHON) scripts/plot_settle.py $(CURVES)/settle/spec --out doc/settle.png
	$(PYTHON) scripts/plot_ripple.py $(CURVES)/psrr/spec --out doc/ripple.png
	$(PYTHON) scripts/plot_trim.py build/signoff/column/spec --out doc/trim_gain.png
