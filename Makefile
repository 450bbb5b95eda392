PYTHON ?= python3
RTL := rtl/isavex_logic.sv rtl/isavex_sequencer.sv rtl/isavex_backend.sv
LOGIC := build/logic/isavex_logic.so
CONFIG := signoff/isavex.toml

.PHONY: all logic gmid edges layout run test signoff robustness mismatch lint clean

all: logic gmid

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

edges: benches/edges.inc

benches/edges.inc: isavex/edges.py
	$(PYTHON) -m isavex.edges

lint:
	verilator --lint-only -Wall $(RTL)

run: logic
	signoff sim $(CONFIG) adc_dc --corner tt

test: logic
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: logic
	signoff run $(CONFIG)

# perturbed whole-converter runs that must all finish; hours of cpu, so not part of test
robustness: logic
	$(PYTHON) -m isavex.robustness

# thirty fixed-seed mismatch samples of the block benches; outside test
mismatch:
	$(PYTHON) -m isavex.mismatch --samples 30

clean:
	rm -rf build
