export DESIGN_NAME = tcount
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = rtl/tcount.sv
export SDC_FILE = flow/constraint.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = flow/tracks.tcl

# CLOCK TREE
# Liberty limits every fanout to 8, clock nets included. Buffers every 50 um put a level between
# the root and the 16 leaf buffers, which the root would otherwise drive alone.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
# Left empty, so that the floorplan takes this adjustment in place of the platform's script
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3
# Decap cells are left out. The fill goes in after detailed routing, and their Metal1 fingers, unlike
# the fillers' rails, are never checked against the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
