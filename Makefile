# ============================================================================
# Makefile                build, simulate and test the skavco macro
# ============================================================================
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/skavco.toml
CORNER   ?= tt

.PHONY: all rtl layout flow typical unit test sim crossings clean

# ----------------------------------------------------------------------------
# Typical whole-macro simulation
# ----------------------------------------------------------------------------
all: typical

typical: rtl
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(SIGNOFF) sim $(CONFIG) report --corner tt

# ----------------------------------------------------------------------------
# Sequencer for co-simulation
# ----------------------------------------------------------------------------
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer -o $@ $<

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
# The kit's PCells load only in the EDA Python that carries the klayout module.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(LAYOUT_PYTHON) layout/core.py

# ----------------------------------------------------------------------------
# Sequencer through the OpenROAD flow
# ----------------------------------------------------------------------------
# The flow's routed netlist, as kit cells with their wire capacitance, is the
# sequencer logic of the pdown bench.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base

flow: build/flow/sequencer_logic.sp

build/flow/sequencer_logic.sp: rtl/sequencer.sv $(wildcard flow/*) skavco/cell_netlist.py
	rm -f $@
	flow/run.sh build/flow
	$(PYTHON) -m skavco.cell_netlist $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	  --subckt sequencer_logic --ports pd refclk buf_en ready --supplies vdd12 vss --out $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: rtl layout flow unit
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

# one bench at one corner while working: make sim BENCH=wake CORNER=slow
sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------
# Each crossing is its own run, so that every row gets a verdict at each one,
# and its own target, so that `make -j 4 crossings CROSSINGS_JOBS=2` runs
# four at once. A crossing whose sim exits non-zero is still tabled, with its
# failures and the verdicts kept in its log.
CROSSINGS_CONFIG := crossings/skavco-crossings.toml
CROSSINGS_JOBS   ?= 3
TOML_NAMES        = $(PYTHON) -c 'import sys, tomllib; \
                    print(*(item["name"] for item in tomllib.load(open(sys.argv[1], "rb"))[sys.argv[2]]))'
CROSSINGS        := $(shell $(TOML_NAMES) $(CROSSINGS_CONFIG) corner)
CROSSINGS_BENCHES = $(shell $(TOML_NAMES) $(CROSSINGS_CONFIG) bench)

.PHONY: $(CROSSINGS:%=crossing-%)

crossings: $(CROSSINGS:%=crossing-%)
	$(if $(CROSSINGS),,$(error no crossing could be read from $(CROSSINGS_CONFIG)))
	$(PYTHON) crossings/table.py $(CROSSINGS_CONFIG) build/crossings \
	  --command "make crossings" --out doc/crossings.md

$(CROSSINGS:%=crossing-%): crossing-%: rtl layout
	mkdir -p build/crossings
	@$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $* -j $(CROSSINGS_JOBS) \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	status=$$?; cat build/crossings/$*.log; \
	[ $$status -eq 0 ] || echo "crossing $*: signoff sim exited with $$status"

clean:
	rm -rf build
