# ============================================================================
# Makefile                build, simulate and test the skavco macro
# ============================================================================
SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/skavco.toml
CORNER   ?= tt

.PHONY: all rtl layout extract flow typical unit test sim crossings clean

# ----------------------------------------------------------------------------
# Typical whole-macro simulation
# ----------------------------------------------------------------------------
all: typical

typical: rtl extract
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
# Sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------
.PHONY: seq

seq:
	mkdir -p build/seq
	SIGNOFF_DIR=build/seq $(PYTHON) benches/seq.py

# ----------------------------------------------------------------------------
# Drawn core, buffer and analog floorplan
# ----------------------------------------------------------------------------
# The kit's PCells load only in the EDA Python that carries the klayout module.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout: build/layout/core.gds build/layout/buffer_core.gds build/layout/analog.gds

build/layout/core.gds: layout/core.py layout/draw.py
	$(LAYOUT_PYTHON) layout/core.py

build/layout/buffer_core.gds: layout/buffer.py layout/draw.py
	$(LAYOUT_PYTHON) layout/buffer.py

# floorplan of the analog top, the two cells with the straps between them
build/layout/analog.gds: layout/analog.py layout/draw.py build/layout/core.gds build/layout/buffer_core.gds
	$(LAYOUT_PYTHON) layout/analog.py

# Magic writes every MOS finger as its own device. The benches simulate its
# netlist with each device's parallel fingers merged with m, which has the
# same devices and wiring capacitance and ran 1.7 times faster.
extract: build/extracted/core_merged.spice build/extracted/buffer_core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds spice/core.sp skavco/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) -m skavco.merge_fingers build/extracted/core.spice --out $@

build/extracted/buffer_core_merged.spice: build/layout/buffer_core.gds spice/buffer.sp skavco/merge_fingers.py
	$(SIGNOFF) extract signoff/buffer.toml buffer_core
	$(PYTHON) -m skavco.merge_fingers build/extracted/buffer_core.spice --out $@

# ----------------------------------------------------------------------------
# Wiring resistance of the drawn core, outside CI
# ----------------------------------------------------------------------------
# Its own extraction with resistance goes to build/wiring, apart from the
# capacitance-only netlist that the benches simulate. The via count reads the
# GDS with the klayout module of the EDA Python, and its solves are held to
# one thread, which numpy's BLAS would otherwise spread over every core.
.PHONY: wiring

wiring: build/layout/core.gds
	$(SIGNOFF) extract layout/wiring.toml core --to build/wiring --out build/wiring/log
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(LAYOUT_PYTHON) -m skavco.wiring build/wiring/core.spice --layout build/layout/core.gds \
	  --out build/wiring/report.md

# ----------------------------------------------------------------------------
# Sequencer through the OpenROAD flow
# ----------------------------------------------------------------------------
# The flow's routed netlist, as kit cells with their wire capacitance, is the
# sequencer logic of the pdown bench.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base

flow: build/flow/sequencer_logic.sp

build/flow/sequencer_logic.sp: rtl/sequencer.sv $(wildcard flow/*) skavco/cell_netlist.py
	rm -f $@
	# The flow's own make fails when it inherits this make's job slots.
	env -u MAKEFLAGS -u MFLAGS flow/run.sh build/flow
	$(PYTHON) -m skavco.cell_netlist $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	  --subckt sequencer_logic --ports pd refclk buf_en ready --supplies vdd12 vss --out $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

test: rtl layout extract flow unit
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/buffer.toml

# one bench at one corner while working: make sim BENCH=wake CORNER=slow
sim: rtl extract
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

$(CROSSINGS:%=crossing-%): crossing-%: rtl layout extract flow
	mkdir -p build/crossings
	@$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $* -j $(CROSSINGS_JOBS) \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	status=$$?; cat build/crossings/$*.log; \
	[ $$status -eq 0 ] || echo "crossing $*: signoff sim exited with $$status"

# ----------------------------------------------------------------------------
# Replayed tank swing, outside CI
# ----------------------------------------------------------------------------
# The buffer bench of signoff/buffer.toml replays the tank swing of the tune
# bench at slow, code 0 and VTUNE 0.9 V. Run this when the tank or the
# buffers' load on it changes, and commit the file it writes. A tune row that
# misses does not stop it, since the records stay; the generator refuses a
# record that is missing or holds no oscillation.
REPLAY_RUN := $(SIGNOFF) sim $(CONFIG) tune --corner slow --samples 0 -j 2 --out build/replay

.PHONY: tank-replay

tank-replay: extract
	-$(REPLAY_RUN)
	$(PYTHON) -m skavco.tank_replay build/replay/spec/tune/slow/tune_code0_hi.dat \
	  --out tests/cases/tank_band_top_slow.sp \
	  --run "tune bench at slow, code 0, VTUNE 0.9 V ($(REPLAY_RUN))"

# ----------------------------------------------------------------------------
# Model record, outside CI
# ----------------------------------------------------------------------------
# The model bench at the three corners and across the rail and temperature
# ranges at tt. Each run keeps model_frequency.csv and model_phase_noise.csv
# in its folder; the collector writes the datasheet's curves and its table.
RECORD_JOBS ?= 3

.PHONY: model-record

model-record: layout extract
	rm -rf build/record
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast -j $(RECORD_JOBS) --out build/record/corners
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at vdd=0.26,0.30 -j $(RECORD_JOBS) --out build/record/supply
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at temp=-20,85 -j $(RECORD_JOBS) --out build/record/temperature
	$(PYTHON) scripts/model_record.py build/record --frequency $(MODEL_FREQUENCY) \
	  --noise $(MODEL_NOISE) --table doc/model_record.md \
	  --command "make model-record"

# ----------------------------------------------------------------------------
# Datasheet plots and table
# ----------------------------------------------------------------------------
# The curves come from the model's CSV files, the start-up envelope from a
# wake run of its own at the slow corner, and the table from the last
# `signoff run` (make test). Until the model writes its CSV files, `make plots`
# stops at them; `make doc/plots/wake_slow.png` still draws the envelope.
PLOTS           := doc/plots
MODEL_FREQUENCY ?= build/model/frequency.csv
MODEL_NOISE     ?= build/model/phase_noise.csv
MODEL_RUN       ?= make model-record, corner tt
MODEL_NOISE_RUN ?= make model-record, worst code at tt, slow and fast
WAKE_RUN        := $(SIGNOFF) sim $(CONFIG) wake --corner slow --samples 0 -j 1
SIGNOFF_RUN     ?= build/signoff/skavco

.PHONY: plots datasheet

plots: $(PLOTS)/frequency.png $(PLOTS)/phase_noise.png $(PLOTS)/wake_slow.png

$(PLOTS)/frequency.png: scripts/plots/frequency.py scripts/plots/figure.py $(MODEL_FREQUENCY)
	$(PYTHON) scripts/plots/frequency.py $(MODEL_FREQUENCY) --run "$(MODEL_RUN)" --out $@

$(PLOTS)/phase_noise.png: scripts/plots/phase_noise.py scripts/plots/figure.py $(MODEL_NOISE)
	$(PYTHON) scripts/plots/phase_noise.py $(MODEL_NOISE) --run "$(MODEL_NOISE_RUN)" --out $@

$(PLOTS)/wake_slow.png: scripts/plots/wake.py scripts/plots/figure.py benches/wake.sp \
                        benches/wake.py build/extracted/core_merged.spice \
                        build/extracted/buffer_core_merged.spice $(wildcard spice/*.sp)
	$(WAKE_RUN) --out build/plots/wake_slow
	$(PYTHON) scripts/plots/wake.py build/plots/wake_slow --run-command "$(WAKE_RUN)" --out $@

datasheet:
	$(PYTHON) scripts/characteristics.py $(SIGNOFF_RUN) --config $(CONFIG) \
	  --command "signoff run $(CONFIG)" --out doc/characteristics.md

clean:
	rm -rf build
