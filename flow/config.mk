# plaq_ctrl on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = plaq_ctrl
export DESIGN_NICKNAME = plaq_ctrl
export PLATFORM = ihp-sg13g2

# Sources and constraints
export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/plaq_ctrl.sdc

# Slow and fast corners
# Every step times and repairs both Liberty corners, with 100 ps to spare, so the final extraction's
# small shifts leave both slacks positive.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# Every cell keeps one free site on each side. No two cells abut, so the router's pin access, which
# solves each group of abutting cells together, takes about a quarter of the time.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree
# The Liberty fanout limit of 8 binds the clock tree too, so leaf clusters stay at 8 sinks and the
# root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so the tracks are redrawn on the layer pitches. Global
# routing keeps 30% of every layer free and 70% of Metal2.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# Decap cells are left out of the fill, because signoff's closing notes for ihp-sg13g2 found them unclean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

# Corner timing after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_timing.tcl
