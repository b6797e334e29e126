export DESIGN_NAME = ikat_cal_ctrl
export DESIGN_NICKNAME = ikat_cal_ctrl
export PLATFORM = sky130hd

IKAT_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(IKAT_FLOW_DIR)/../rtl/ikat_cal_ctrl.sv
export SDC_FILE = $(IKAT_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit has no Liberty view at the macro's ss_0C_1v62 or ff_85C_1v98. Its slowest view near
# 1.62 V is the cold one and its fastest near 1.98 V the hot one.
IKAT_LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(IKAT_LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(IKAT_LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2

export POST_FINAL_REPORT_TCL = $(IKAT_FLOW_DIR)/corners.tcl
