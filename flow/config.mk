FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = gouri_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/gouri_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners
# Both libraries lie beyond the supply's 1.71 to 1.89 V and -40 to 85 C, on the safe side.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

# per-corner slack and antenna count for run.sh
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
