export DESIGN_NAME = megcharge_ctrl
export PLATFORM    = sky130hd

CTRL_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)../..)

# The stock read (read_verilog -defer -sv) takes the RTL as it is
export VERILOG_FILES = $(CTRL_ROOT)/rtl/megcharge_ctrl.sv
export SDC_FILE      = $(CTRL_FLOW_DIR)constraint.sdc

# The flow unsets SDC_FILE before the tree is built, so the hook after it reads this name.
export CTRL_SDC_FILE = $(SDC_FILE)

# FLOORPLAN
# A 50 um square holds the block's five dozen cells near 70% utilisation and two straps of each upper grid layer.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52

# CORNERS
# Repair runs at both ends of the range that sign-off times, with some hold margin beyond the derate.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# PORT BUDGETS AFTER THE TREE
# The port delays count from the registers' mean clock arrival, which exists only once the tree is built,
# so timing is repaired in the hook after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)post_cts.tcl
