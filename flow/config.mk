# ----------------------------------------------------------------------------
# config.mk    olats_decim in the stock OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = olats_decim
export DESIGN_NICKNAME = olats_decim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/olats_decim.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, both repaired
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring of the platform needs a core of 100 um or more.
export DIE_AREA      = 0 0 180 180
export CORE_AREA     = 20 20 160 160
export PLACE_DENSITY = 0.5

# Clock tree
# The Liberty fanout limit of 8 binds the tree too. With 100 um between
# buffers the root drove all 16 leaf buffers, and 50 um adds a level.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 1

# Decap cells break rule M1.b, so fill with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Setup and hold at each corner, read by olats/flow_bench.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
