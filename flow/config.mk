# Prindel controller on sky130hd
PRINDEL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = prindel_ctrl
export DESIGN_NICKNAME = prindel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PRINDEL_ROOT)/rtl/prindel_ctrl.sv
export SDC_FILE = $(PRINDEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair and time at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
