export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_FLOW)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CI runs the column's benches beside the flow on the same cores.
export NUM_CORES ?= 2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# TIMING CORNERS
export CORNERS = slow fast
# Hold is repaired with 0.1 ns to spare, because the repair's parasitics are estimates.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 binds every buffer of the tree. Clusters of at most 8 sinks keep the
# leaves within it. The H-tree's branches on this small die are shorter than 100 um, so a buffer
# distance of 100 um left the root driving all 16 leaves. At 40 um the branch points are buffered.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# ROUTING
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# The flow fills after detailed routing, where the platform's decap cells are not clean, so only
# plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
