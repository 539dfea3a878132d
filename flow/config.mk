# ----------------------------------------------------------------------------
# config.mk                   OpenROAD flow settings for the loop logic
# ----------------------------------------------------------------------------

# Paths follow this file, so the flow can be run from any folder.
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_CONFIG_DIR)/..)
SKY130HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = pcc_loop
export DESIGN_NICKNAME    = pcc_loop
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pcc_loop.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export ABC_AREA           = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export DIE_AREA           = 0 0 220 220
export CORE_AREA          = 10 10 210 210
export PLACE_DENSITY      = 0.45
