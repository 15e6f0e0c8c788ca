# vestigespur_logic on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = vestigespur_logic
export DESIGN_NICKNAME = vestigespur_logic
export PLATFORM        = ihp-sg13g2

# The co-simulation wrapper stays out of the flow
export VERILOG_FILES      = $(filter-out %/cosim_top.sv,$(sort $(wildcard $(REPO_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.58
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# timing repair
export TNS_END_PERCENT   = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# The Liberty fanout limit of 8 applies to the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break the M1.b rule in KLayout's deck, so only fillers go in
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
