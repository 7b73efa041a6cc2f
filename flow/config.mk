# Hazpod channel logic on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = hazpod_channel
export DESIGN_NICKNAME = hazpod_channel
export PLATFORM        = ihp-sg13g2

# sources, passed in by flow/run.py from rtl/synth.ys
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# post_cts.tcl sources the SDC by a name of its own, because the flow unsets SDC_FILE before CTS.
export HAZPOD_SDC = $(SDC_FILE)

# Map for the phy period. abc maps on the typical library, and the slow corner is half as slow
# again, so the word domain's training logic needs this target too.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50

# Port budgets follow the built tree, so timing is repaired after CTS in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
