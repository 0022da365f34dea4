# ==========================================================================
# config.mk
# ORFS configuration of the calibration logic
# ==========================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

export DESIGN_NAME        = cal_sar
export DESIGN_NICKNAME    = cal_sar
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/cal_sar.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is erased before the post-CTS hook runs, so the hook reads this one.
export CAL_SAR_SDC        = $(FLOW_DIR)/constraint.sdc

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# --------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# --------------------------------------------------------------------------
# Routing and fill
# --------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
