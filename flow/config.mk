export DESIGN_NAME = amp_ctrl
export DESIGN_NICKNAME = amp_ctrl
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/amp_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE = $(PROJECT_ROOT)/flow/amp_ctrl.sdc

# CORNERS
# The kit's views nearest the supply's ends (1.62 and 1.98 V), slow hot and fast cold
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# TIMING REPAIR
# The SDC budgets its ports from the tree's mean arrival, so it is read again once the
# tree is built, and timing is repaired after that rather than inside CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export DECODER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
