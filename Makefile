# Column readout macro

PYTHON ?= python3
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

# Draw the OTA and CMFB layouts from the kit's PCells
layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.py
	$(PYTHON) layout/ota.py --out build/layout

# Run the whole column at typical and print its gain
column: all
	signoff sim signoff/column.toml column --corner tt

# Run the project's own tests
test:
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; \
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
