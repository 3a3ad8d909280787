# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the trim register
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = boslf_trim_reg
export DESIGN_NICKNAME = boslf_trim_reg
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/boslf_trim_reg.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The die is larger than the cells need so that the met4 and met5 straps,
# 27 um apart, each cross the core at least once.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.4
