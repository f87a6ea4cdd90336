# Incremental controller on sky130hd, for the stock OpenROAD flow's Makefile
# (flow/flow.py runs it in a build folder with DESIGN_CONFIG pointing here)

export PLATFORM = sky130hd
export DESIGN_NAME = incremental_controller
export DESIGN_NICKNAME = incremental_controller

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/incremental_controller.sv
export SDC_FILE = $(DESIGN_DIR)/incremental_controller.sdc
# SystemVerilog casts and int parameters
export SYNTH_HDL_FRONTEND = slang

# The flow repairs one corner unless given two. The kit has no Liberty at the
# macro's 1.62 V or 1.98 V: slow is 1.60 V at 100 C, fast is 1.95 V (the
# highest it has) at -40 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Worst slack of each corner, written after the final extraction
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
