# OpenROAD-flow-scripts design configuration for the March C- self-test controller

BIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIST_RTL ?= $(abspath $(BIST_FLOW_DIR)/../rtl/bist_march.sv)

export DESIGN_NAME = bist_march
export DESIGN_NICKNAME = bist_march
export PLATFORM = ihp-sg13g2

# Yosys reads the SystemVerilog itself through its built-in slang frontend
export VERILOG_FILES = $(BIST_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BIST_FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE after synthesis, so the post-CTS step finds the
# constraints under a name of our own.
export BIST_SDC = $(BIST_FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock tree
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# Port delays are taken against the built tree, so timing is repaired after
# the constraints are read again in the post-CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Routing
# The platform's tracks miss the cell grid, which slows the router down.
export MAKE_TRACKS = $(BIST_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
