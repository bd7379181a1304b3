# Cavot build and checks

SHELL := /bin/bash
IVERILOG ?= iverilog
CORNER ?= tt
# every configuration, not the limits file that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test blocks signoff-run trim sweep clean

all: build/cavot_trim_cosim.vvp

# search logic for d_cosim
build/cavot_trim_cosim.vvp: rtl/cavot_trim.sv rtl/cavot_trim_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s cavot_trim_cosim -o $@ $^

# block testbenches at tt, each in its own folder with the kit's spinit
blocks:
	tclsh tests/run_decks.tcl tests/blocks/d2s_tt.sp tests/blocks/trim_driver_tt.sp

# CI: measurement tests, logic testbench and d_cosim bridge, then the blocks alongside signoff
# The block testbenches run beside signoff's own runs, because one after the other they add
# about a minute and a half to CI.
test: all
	tclsh tests/tcl/run.tcl
	tclsh tests/logic/run.tcl
	tclsh tests/run_decks.tcl tests/logic/cosim_smoke.sp
	$(MAKE) -j2 blocks signoff-run

# every configuration through signoff, then the open items
signoff-run: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# production procedure: VCONT at 0.6 V, the search, code and VALID from the pins
trim: all
	signoff sim signoff/cavot.toml search --corner $(CORNER)

# frequency and KVCO against VCONT for every code
sweep: all
	signoff sim benches/sweep.toml sweep --corner $(CORNER)

clean:
	rm -rf build
