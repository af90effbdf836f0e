# tether_ctrl on asap7, run by flow/run.sh
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM        = asap7
export DESIGN_NAME     = tether_ctrl
export DESIGN_NICKNAME = tether_ctrl
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/tether_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/tether_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the post-CTS hook, so the hook reads it under its own name.
export TETHER_SDC = $(FLOW_DIR)/tether_ctrl.sdc

# corners
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# abc takes the period only from a literal -period in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 4000

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# timing repair after the tree, in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 20
