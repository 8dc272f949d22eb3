SEGNULL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEGNULL_ROOT := $(abspath $(SEGNULL_FLOW)/..)

# DESIGN
export DESIGN_NAME = segnull_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SEGNULL_ROOT)/rtl/segnull_sar.sv
export SYNTH_HDL_FRONTEND = slang
# Area mapping, because every path has microseconds to spare
export ABC_AREA = 1
export SDC_FILE = $(SEGNULL_FLOW)/segnull_sar.sdc
export SEGNULL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core origin sits on the 0.48 um and 0.42 um track grid.
export DIE_AREA = 0 0 102 102
export CORE_AREA = 19.2 18.9 82.56 83.16
export MAKE_TRACKS = $(SEGNULL_FLOW)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEGNULL_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEGNULL_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEGNULL_FLOW)/fill.tcl
