ROCCO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rocco_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROCCO_FLOW)/../rtl/rocco_seq.sv
export SDC_FILE = $(ROCCO_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so the tracks follow the site
# (0.48 um) and the row grid (0.42 um). Global routing keeps 30 % of each
# layer free for the detailed router.
export MAKE_TRACKS = $(ROCCO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ROCCO_FLOW)/fastroute.tcl

# Plain fill cells only, because the kit's decap cells can break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
