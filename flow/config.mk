# Cavot trim search on sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export CAVOT_FLOW_DIR := $(PROJECT_ROOT)/flow

export DESIGN_NAME = cavot_trim
export PLATFORM = sky130hd

# read the SystemVerilog through slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cavot_trim.sv
export SDC_FILE = $(CAVOT_FLOW_DIR)/cavot_trim.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repair at the slowest and the fastest corner
export SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# repair timing after the tree, with the divided clock declared
export CAVOT_SDC_FILE = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CAVOT_FLOW_DIR)/post_cts.tcl

# The bench runs as one signoff job beside the simulation jobs, so the flow
# keeps to one thread.
export NUM_CORES = 1
