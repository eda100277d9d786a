DESIGN_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(DESIGN_DIR)/../..)

export DESIGN_NAME = ldo_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ldo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one in the same session.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA    = 0 0 94.08 90.72
export CORE_AREA   = 4.8 3.78 89.28 86.94
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export PDN_TCL     = $(DESIGN_DIR)/pdn.tcl

# PLACE
export PLACE_DENSITY = 0.55

include $(DESIGN_DIR)/clock_tree.mk

# ROUTE AND FILL
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL      = 1
