FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = channel_logic
export DESIGN_NICKNAME = channel_logic
export PLATFORM = ihp-sg13g2

# synthesis
export VERILOG_FILES = $(abspath $(FLOW_CONFIG_DIR)../rtl/channel_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)constraint.sdc

# The stage scripts drop SDC_FILE before clock tree synthesis, so the hook
# finds the constraints under a name of its own.
export CHANNEL_SDC = $(FLOW_CONFIG_DIR)constraint.sdc

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)make_tracks.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
