# ============================================================================
# config.mk              Stock ORFS settings for the sequencer
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ---------------------------------------------------------------- design
export DESIGN_NAME            = dfo_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/dfo_ctrl.sv
export SDC_FILE               = $(FLOW_DIR)/dfo_ctrl.sdc
export SYNTH_HDL_FRONTEND     = slang

# ---------------------------------------------------------------- corners
# Liberty at the logic supply's ends, 1.08 V at 125 C and 1.32 V at -40 C
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60

# Tracks on the 0.48 um site and the 3.78 um row; the platform's file swaps
# the pitches of the vertical and horizontal layers
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# ---------------------------------------------------------------- finish
# Filler cells only, no decaps
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corners.tcl

# Two threads, beside the analog benches
export NUM_CORES             ?= 2
