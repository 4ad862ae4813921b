# SAR logic of meredecap through the stock ORFS flow on ihp-sg13g2

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = meredecap_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# SDC_FILE is no longer set when POST_CTS_TCL runs
export MEREDECAP_SDC = $(SDC_FILE)

# slow and fast corners, each repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_ROOT)/flow/make_tracks.tcl

# Liberty limits fanout to 8, and that binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL      = $(FLOW_ROOT)/flow/pre_cts.tcl

# Timing repair after the tree runs in POST_CTS_TCL, once the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/flow/post_cts.tcl

export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2

export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/final_slack.tcl
