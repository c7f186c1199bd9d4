# ============================================================================
# Makefile                build, simulate and test the skavco macro
# ============================================================================
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/skavco.toml
CORNER   ?= tt

.PHONY: all rtl typical unit test sim clean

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
# Tests
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: rtl unit
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner while working: make sim BENCH=wake CORNER=slow
sim: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
