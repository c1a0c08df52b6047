# avemdac_ctrl through the stock ORFS flow on ihp-sg13g2; run by flow/run.sh
# (FLOW_DIR is the project's flow/ folder, set by the script)
export DESIGN_NAME     = avemdac_ctrl
export DESIGN_NICKNAME = avemdac_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/avemdac_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# the SDC again for the post-tree step, where SDC_FILE is unset
export AVEMDAC_SDC   = $(FLOW_DIR)/constraint.sdc

# repair and report at both corners (signoff help closing)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25

# a core of 110 um, 20 um inside the die, for the platform's power ring
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6

# clock tree under Liberty's fanout limit of 8, with buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# repair after the tree in our own step, with the tree marked built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid and the routing layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill cells only: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
