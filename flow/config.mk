# ORFS configuration of the control logic on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sscg_ctrl
export DESIGN_NICKNAME = sscg_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 7000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 50
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# One thread: the same layout and slacks as with two, and about 8 % less CPU (the threads of
# pin access and detailed routing wait on each other); the flow runs beside the other benches.
export NUM_CORES = 1
export HOLD_SLACK_MARGIN = 0.05
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
