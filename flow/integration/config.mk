DESIGN_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(DESIGN_DIR)/../..)
SEQ_DIR      := $(PROJECT_ROOT)/flow/ldo_seq

export DESIGN_NAME = ldo_chip
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ldo_chip.sv $(PROJECT_ROOT)/rtl/ldo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# MACRO VIEWS
# flow/integration.py passes the abstract in use as LDO_TOP_LEF.
LDO_TOP_LEF ?= $(PROJECT_ROOT)/build/layout/ldo_top.lef
LDO_TOP_GDS ?= $(PROJECT_ROOT)/build/layout/ldo_top.gds
LDO_TOP_LIB := $(DESIGN_DIR)/ldo_top.lib

export ADDITIONAL_LEFS      = $(LDO_TOP_LEF)
export ADDITIONAL_GDS       = $(LDO_TOP_GDS)
export ADDITIONAL_LIBS      = $(LDO_TOP_LIB)
export ADDITIONAL_SLOW_LIBS = $(LDO_TOP_LIB)
export ADDITIONAL_FAST_LIBS = $(LDO_TOP_LIB)
export ADDITIONAL_TYP_LIBS  = $(LDO_TOP_LIB)

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The cells take a column left of the macro and a channel of three rows under its pins.
export DIE_AREA            = 0 0 307.2 313.74
export CORE_AREA           = 4.8 3.78 302.4 309.96
export MAKE_TRACKS         = $(SEQ_DIR)/make_tracks.tcl
export MACRO_PLACEMENT_TCL = $(DESIGN_DIR)/macro_place.tcl
export MACRO_PLACE_HALO    = 2.0 2.0
export PDN_TCL             = $(DESIGN_DIR)/pdn.tcl
export PLACE_PINS_ARGS     = -exclude top:* -exclude right:*

# PLACE
export PLACE_DENSITY = 0.55

include $(SEQ_DIR)/clock_tree.mk

# ROUTE AND FILL
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/antenna.tcl
export FASTROUTE_TCL        = $(SEQ_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL             = 1
