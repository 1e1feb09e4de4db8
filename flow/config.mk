# ORFS configuration of the start-up calibration logic on sky130_fd_sc_hd
# this file's folder, so that paths hold in any clone; it must be read before any include
CAL_CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CAL_CTRL_ROOT := $(patsubst %/,%,$(dir $(CAL_CTRL_FLOW)))

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CAL_CTRL_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE      = $(CAL_CTRL_FLOW)/cal_ctrl.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# repair at both corners, with some hold margin
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
