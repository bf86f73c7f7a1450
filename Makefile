CORNER ?= tt
CONFIG := signoff/portem.toml
RTL := $(wildcard rtl/*.sv)
LOGIC := $(filter-out rtl/portem_cosim.sv,$(RTL))

.PHONY: all rtl reset_test test loop bench hand plots tables edge_rings clean

all: rtl

# Logic: compile the top and the co-simulation wrapper, and check that the top synthesises
rtl: build/rtl/portem_logic.vvp build/rtl/portem_cosim.vvp build/rtl/synth.log

build/rtl/portem_logic.vvp: $(LOGIC)
	mkdir -p build/rtl
	iverilog -g2012 -s portem_logic -o $@ $(LOGIC)

build/rtl/portem_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s portem_cosim -o $@ $(RTL)

build/rtl/synth.log: $(LOGIC)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $(LOGIC) --top portem_logic; synth -top portem_logic; check -assert; stat"

# Unknown outputs after reset, printed as reset_unknowns = N; fails on any
reset_test: build/rtl/reset_test.vvp
	vvp -n $<

build/rtl/reset_test.vvp: tb/reset_test.sv $(LOGIC)
	mkdir -p build/rtl
	iverilog -g2012 -s reset_test -o $@ tb/reset_test.sv $(LOGIC)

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

# Ring cases of the logic bench (tests/cases/ring_C.json and the end-band cases' offset rings), from
# ring bench runs. A run may miss a row of its own, so the tool reads each fresh folder instead of
# the exit status, and a run that left no table stops it.
EDGE_RINGS := tt:0 ss:0 ff:0 ff:+1 ss:-1

edge_rings:
	for run in $(EDGE_RINGS); do \
	  corner=$${run%:*}; offset=$${run#*:}; folder=build/edge_ring_$${corner}_$${offset#+}; rm -rf $$folder; \
	  PORTEM_RING_OFFSET=$$offset signoff sim $(CONFIG) ring --corner $$corner --out $$folder; \
	done
	python3 tools/edge_rings.py $(foreach run,$(EDGE_RINGS),build/edge_ring_$(subst :,_,$(subst +,,$(run))))

clean:
	rm -rf build
