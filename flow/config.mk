TWILA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = twila_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TWILA_ROOT)/rtl/twila_ctrl.sv
export SDC_FILE = $(TWILA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the vddl range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# a small die that still takes met4 and met5 straps of the stock grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
