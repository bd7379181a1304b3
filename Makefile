# Cavot build and checks

SHELL := /bin/bash
IVERILOG ?= iverilog
CORNER ?= tt
# every configuration, not the limits file that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test blocks signoff-run trim sweep bias layout clean

all: build/cavot_trim_cosim.vvp build/cavot_vco.osdi build/layout/cavot_ring.mag

# search logic for d_cosim
build/cavot_trim_cosim.vvp: rtl/cavot_trim.sv rtl/cavot_trim_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s cavot_trim_cosim -o $@ $^

# Verilog-A model for ngspice
build/cavot_vco.osdi: model/cavot_vco.va
	mkdir -p build
	openvaf $< -o $@

# drawn ring, .mag and GDS in build/layout
# The folder is emptied first, so that no generated device cell of an earlier run is kept.
DRAW_RING = rm -rf build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cavot_ring.tcl
build/layout/cavot_ring.mag: layout/cavot_ring.tcl
	$(DRAW_RING)

# redraw the ring whatever its age, as the planted layout fault needs
layout:
	$(DRAW_RING)

# block testbenches at tt, each in its own folder with the kit's spinit
blocks:
	tclsh tests/run_decks.tcl tests/blocks/d2s_tt.sp tests/blocks/trim_driver_tt.sp

# CI: measurement tests and the d_cosim bridge, then the blocks alongside signoff, whose runs
# include the logic bench
# The block testbenches run beside signoff's own runs, because one after the other they add
# about a minute and a half to CI.
test: all
	tclsh tests/tcl/run.tcl
	tclsh tests/run_decks.tcl tests/logic/cosim_smoke.sp
	$(MAKE) -j2 blocks signoff-run

# every configuration through signoff side by side, each log printed whole, then the open items
signoff-run: all
	mkdir -p build/logs; status=0; ids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & ids="$$ids $$!"; \
	done; \
	for id in $$ids; do wait $$id || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# production procedure: the search at VCONT 0.6 V, code and VALID from the pins
# signoff prints only figures, so the closing line is read from the run folder. A folder with
# neither line means that signoff stopped the bench or refused its output.
TRIM_DIR = build/signoff/trim.sim.trim/spec/trim/$(CORNER)
trim: all
	@echo "trim $(CORNER): the search at VCONT 0.6 V through signoff sim, one ngspice run (about 7 minutes at tt)"
	@rm -f $(TRIM_DIR)/trim.txt $(TRIM_DIR)/trim_error.txt
	@signoff sim benches/trim.toml trim --corner $(CORNER); status=$$?; \
	if [ $$status -eq 0 ] && [ -s $(TRIM_DIR)/trim.txt ]; then cat $(TRIM_DIR)/trim.txt; \
	elif [ -s $(TRIM_DIR)/trim_error.txt ]; then cat $(TRIM_DIR)/trim_error.txt; status=1; \
	elif [ -d $(TRIM_DIR) ]; then \
	  echo "trim $(CORNER): error: signoff sim ended with exit $$status and no trim line; see $(TRIM_DIR)/command.log"; status=1; \
	fi; \
	exit $$status

# frequency and KVCO against VCONT for every code, or those in CODES, JOBS ngspice runs at once
# signoff keeps the bench's output in command.log, so the table file is followed instead while
# the bench appends each code's rows. signoff runs in the background with SIGINT restored, because
# a background job of the recipe's shell would otherwise ignore an interrupt.
JOBS ?= $(shell nproc)
CODES ?=
SWEEP_DIR = build/signoff/sweep.sim.sweep/spec/sweep/$(CORNER)
sweep: all
	@echo "sweep $(CORNER): codes $(or $(strip $(CODES)),0 to 15), two ngspice runs of the whole circuit each, through signoff sim"
	@echo "sweep $(CORNER): table in $(SWEEP_DIR)/sweep_table.txt"
	@rm -f $(SWEEP_DIR)/sweep_table.txt
	@(trap - INT QUIT; JOBS=$(JOBS) CODES="$(CODES)" exec signoff sim benches/sweep.toml sweep --corner $(CORNER)) & sim=$$!; \
	until [ -f $(SWEEP_DIR)/sweep_table.txt ] || ! kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	if [ -f $(SWEEP_DIR)/sweep_table.txt ]; then tail -n +1 -f --pid=$$sim $(SWEEP_DIR)/sweep_table.txt; fi; \
	wait $$sim; status=$$?; \
	if [ $$status -eq 0 ]; then echo "sweep $(CORNER): table in $(SWEEP_DIR)/sweep_table.txt"; \
	else \
	  echo "sweep $(CORNER): error: signoff sim ended with exit $$status; see $(SWEEP_DIR)/command.log"; \
	  if [ -f $(SWEEP_DIR)/sweep_table.txt ]; then echo "sweep $(CORNER): rows so far in $(SWEEP_DIR)/sweep_table.txt"; fi; \
	fi; \
	exit $$status

# closed-loop response and step of the bias lines, outside CI
bias: all
	signoff sim benches/bias.toml bias --corner $(CORNER)

# datasheet plots and model figures from a signoff run of signoff/cavot.toml
RUN ?= build/signoff/cavot
RUN_NAME ?= signoff run in $(RUN)
.PHONY: datasheet-plots
datasheet-plots:
	tclsh doc/plots/datasheet_plots.tcl $(RUN) "$(RUN_NAME)"

# tuning curve PNG from a sweep's table
SWEEP_TABLE ?= build/signoff/sweep.sim.sweep/spec/sweep/$(CORNER)/sweep_table.txt
.PHONY: plots
plots:
	tclsh doc/plots/tuning_curve.tcl $(SWEEP_TABLE) doc/plots/tuning_curve.png

clean:
	rm -rf build
