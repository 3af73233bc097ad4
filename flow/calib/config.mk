export DESIGN_NAME = calib
export PLATFORM    = sky130hd

CALIB_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CALIB_ROOT     := $(abspath $(CALIB_FLOW_DIR)../..)
CALIB_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(CALIB_ROOT)/rtl/calib.sv
export SDC_FILE      = $(CALIB_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners as signoff's sky130hd defaults, so that repair sees both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CALIB_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CALIB_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

export NUM_CORES = 2
