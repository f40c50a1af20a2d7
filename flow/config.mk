# Wake sequencer on the ihp-sg13g2 platform of the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The SDC is read again after the clock tree under its own name, because the stage
# drops SDC_FILE.
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Worst slack at each corner, from the final session with its SPEF
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
