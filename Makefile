CORNER ?= tt
CONFIG := signoff/portem.toml
RTL := rtl/modulator.sv rtl/portem_cosim.sv

.PHONY: all rtl test loop bench hand plots tables edge_rings clean

all: rtl

# Logic: compile for co-simulation and check that it synthesises
rtl: build/rtl/portem_cosim.vvp build/rtl/synth.log

build/rtl/portem_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang rtl/modulator.sv --top modulator; synth -top modulator; check -assert; stat"

# The test command: measurement tests, sign-off, open items
test:
	python3 -m pytest -q tests
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

# One bench at one corner, e.g. make bench BENCH=ring CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# A hand-check deck of benches/ at typical, e.g. make hand DECK=cp_compliance
hand:
	python3 -m model.kit build/hand tt
	cd build/hand && ngspice -b $(CURDIR)/benches/$(DECK).sp

# The closed loop at one corner, with its figures
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Committed plots at typical, drawn by the ring and loop benches. signoff sim
# exits non-zero while a row of the bench is unbuilt, so only a missing plot stops here.
plots:
	mkdir -p build/plots
	-PORTEM_PLOTS=$(CURDIR)/build/plots signoff sim $(CONFIG) ring --corner tt
	-PORTEM_PLOTS=$(CURDIR)/build/plots signoff sim $(CONFIG) loop --corner tt
	cp build/plots/ring_tuning_tt.png doc/ring_tuning.png
	cp build/plots/loop_settling_tt.png doc/loop_settling.png

tables:
	python3 tools/tables.py

# Ring cases of the logic bench (tests/cases/ring_C.json), from a ring bench run at each corner
edge_rings:
	for corner in tt ss ff; do signoff sim $(CONFIG) ring --corner $$corner --out build/edge_ring_$$corner || exit 1; done
	python3 tools/edge_rings.py build/edge_ring_tt build/edge_ring_ss build/edge_ring_ff

clean:
	rm -rf build
