export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/flow/sar_ctrl.sdc
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_SOURCE)/flow/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/flow/fastroute.tcl

# CLOCK TREE
# Liberty allows a fanout of 8 on the clock too, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
# A distance of 100 um left the slot clock's root driving 16 buffers.
export CTS_BUF_DISTANCE = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/flow/post_cts.tcl
export CONTROL_SDC := $(FLOW_SOURCE)/flow/sar_ctrl.sdc

# Decap cells are left out of the fill, which goes in after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
