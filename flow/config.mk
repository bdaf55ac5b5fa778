# ---------------------------------------------------------------------------
# config.mk    trim controller through ORFS on ihp-sg13g2
# ---------------------------------------------------------------------------

export DESIGN_NAME     = trim_controller
export DESIGN_NICKNAME = trim_controller
export PLATFORM        = ihp-sg13g2

export FLOW_DIR        := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(FLOW_DIR)../rtl/trim_controller.sv
export SDC_FILE        = $(FLOW_DIR)constraint.sdc

export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, the clock tree's as well.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
# The platform's own tracks are off the cells' pin grid, which slows the
# detailed router down, so tracks and layer adjustment are set here.

export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells are kept out of the fill, which is placed after routing,
# because they are clean only when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
