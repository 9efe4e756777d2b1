# Ducaro control flow configuration

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Design
export DESIGN_NAME = ducaro_ctrl
export DESIGN_NICKNAME = ducaro_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/logic/ducaro_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ducaro_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners, each repaired
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
