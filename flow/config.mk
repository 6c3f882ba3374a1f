# ============================================================================
# config.mk                 remlim_ctrl OpenROAD flow settings
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME          = remlim_ctrl
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(abspath $(FLOW_DIR)/../rtl/remlim_ctrl.sv)
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_TOP_PARAMS   = POWERUP_CYCLES 1000

# The flow unsets SDC_FILE before the clock tree step, so post_cts.tcl reads
# the constraints under a name of its own.
export SDC_FILE             = $(FLOW_DIR)/remlim_ctrl.sdc
export CTRL_SDC             = $(FLOW_DIR)/remlim_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The flow repairs hold without the 5 % derate of the final timing, so it
# keeps 100 ps in hand.
export HOLD_SLACK_MARGIN    = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The stock power grid needs a core wider than 53 um (PDN-0185).
export CORE_UTILIZATION     = 50
export PLACE_DENSITY        = 0.65
export MAKE_TRACKS          = $(FLOW_DIR)/tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock tree too, at the leaves
# and at the root.
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL         = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
