# Controller on sky130hd
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = controller
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/controller.sdc

# time and repair the slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# fix the floorplan
# The core edges sit on the unithd site and row grid, and the die is wide enough for one
# stripe of the platform's metal 4 and metal 5 grid.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# fix the router's seed
export OR_SEED = 1
