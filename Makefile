PYTHON ?= python3
RTL := rtl/isavex_logic.sv rtl/isavex_sequencer.sv rtl/isavex_backend.sv
LOGIC := build/logic/isavex_logic.so
CONFIG := signoff/isavex.toml
LAYOUT_CONFIG := signoff/stage_one.toml

# one sign-off job a core; every bench runs one simulation at a time except adc_ten, whose pieces
# (and at tt its model decks) run at once because it is the longest bench
CORES ?= $(shell nproc)
JOBS ?= $(CORES)

.PHONY: all logic logic-bench gmid edges layout layout-png flow run test signoff robustness mismatch crossings lint jobs clean

all: logic gmid layout

logic: $(LOGIC)

# vlnggen names its library after the first .v source; these are .sv, so it writes ".so"
$(LOGIC): $(RTL)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/logic/.so || (cat build/logic/vlnggen.log; exit 1)
	mv build/logic/.so $@

gmid: build/gmid/nmos.csv

build/gmid/nmos.csv: isavex/gmid.py
	$(PYTHON) -m isavex.gmid --out build/gmid

layout: build/layout/stage_one.gds

build/layout/stage_one.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/stage_one.py

# doc/stage_one_layout.png is generated from the layout; redraw it after a layout change
layout-png: build/layout/stage_one.gds
	$(PYTHON) layout/stage_one.py --png

edges: benches/edges.inc

benches/edges.inc: isavex/edges.py
	$(PYTHON) -m isavex.edges

# the logic through the stock openroad flow, as the logic_flow bench runs it
flow:
	flow/run.sh build/flow

lint:
	verilator --lint-only -Wall $(RTL)

# the logic's self-checking testbench and its reset test, as the sign-off's logic_bench runs them
logic-bench:
	mkdir -p build/logic_bench
	SIGNOFF_DIR=$(CURDIR)/build/logic_bench $(PYTHON) -m isavex.logic_bench

run: logic
	signoff sim $(CONFIG) adc_dc --corner tt

# the two configurations one after the other, so that no more simulations run than there are
# cores; the target fails if either does
test: logic layout
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) $(CONFIG); converter=$$?; \
	signoff run -j $(JOBS) $(LAYOUT_CONFIG); drawn=$$?; \
	test $$converter -eq 0 && test $$drawn -eq 0

signoff: logic layout
	signoff run -j $(JOBS) $(CONFIG)
	signoff run -j $(JOBS) $(LAYOUT_CONFIG)

# perturbed whole-converter runs that must all finish; hours of cpu, so not part of test
robustness: logic
	$(PYTHON) -m isavex.robustness --workers $(CORES)

# thirty fixed-seed mismatch samples of the block benches and two of adc_ten; outside test
mismatch: logic
	$(PYTHON) -m isavex.mismatch --samples 30 --jobs $(CORES)
	signoff sim $(CONFIG) adc_ten --corner tt --samples 2 -j $(JOBS) --out build/mismatch/adc_ten \
		2>&1 | tee build/mismatch/adc_ten.txt

# each block's shortest bench at the crossings of the ranges; outside test
CROSSINGS := slow_cold,fast_hot_low,slow_best_passives,fast_worst_passives
CROSSING_BENCHES := ota_ac comparator_offset comparator_speed mdac_ratio bias_spread phases_timing \
	sample_hold_dc stage_one_switches stage_one_ac loops_ac
crossings:
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/blocks/crossings.toml $$bench --corner $(CROSSINGS) -j $(CORES) \
			--out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.txt; \
	done

jobs:
	@echo $(JOBS)

clean:
	rm -rf build
