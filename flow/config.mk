# ------------------------------------------------------------------------------
# config.mk - OpenROAD flow settings for cal_search
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = cal_search
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cal_search.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The stock flow repairs one corner unless both are named. The Liberty lists
# are the platform's own slow and fast views.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.6

# Clock tree
# The Liberty fanout limit of 8 binds the tree as well, so the leaf clusters
# hold at most 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Routing
# The platform's tracks miss the cell grid, which slows detailed routing.
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Filler without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
