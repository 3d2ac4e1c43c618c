export DESIGN_NAME = band_select
export DESIGN_NICKNAME = band_select
export PLATFORM = ihp-sg13g2

HYALO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(HYALO_FLOW)/../rtl/band_select.sv)
export SDC_FILE = $(HYALO_FLOW)/constraint.sdc
export HYALO_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(HYALO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HYALO_FLOW)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HYALO_FLOW)/post_cts.tcl

# finish
# Decap cells are left out of the fill because they break the rules once routed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
