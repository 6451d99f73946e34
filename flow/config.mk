# ==============================================================================
# config.mk  OpenROAD flow settings for tidal_cal on sky130hd
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = tidal_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/tidal_cal.sv
export SDC_FILE           = $(FLOW_DIR)/tidal_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.50

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Legalisation padding
# ------------------------------------------------------------------------------
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export OR_SEED = 17
