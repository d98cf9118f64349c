FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = escflash_test
export DESIGN_NICKNAME = escflash_test
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/escflash_test.sv
export SDC_FILE      = $(FLOW_DIR)/escflash_test.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# CORNERS
# Repair at both Liberty corners, not at the typical one alone.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# CLOCK TREE
# The kit's Liberty limits every fanout to 8, the tree's too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so ours are on the 0.48 by 0.42 grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler only: decap cells placed after routing break its rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
