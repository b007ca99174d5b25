HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = blq_logic
export DESIGN_NICKNAME = blq_logic
export PLATFORM = ihp-sg13g2

# Sources
export SYNTH_HDL_FRONTEND = slang
# every module that run.py copies from rtl/, so that a new one cannot be left out
export VERILOG_FILES = $(sort $(wildcard $(HERE)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(HERE)/rtl
export SDC_FILE = $(HERE)/blq_logic.sdc
export BLQ_SDC = $(HERE)/blq_logic.sdc

# Corners
# The stock flow repairs one library unless it is given both ends. The margins leave room for routing.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' pitches and global routing a
# lighter layer adjustment.
export MAKE_TRACKS = $(HERE)/make_tracks.tcl
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves take at most 8 sinks and the root gets buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets count from the built tree, so timing is repaired only once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HERE)/post_cts.tcl

# write_sdc leaves the derates out, so each stage that repairs or places by timing gets them again.
export PRE_FLOORPLAN_TCL = $(HERE)/derate.tcl
export PRE_GLOBAL_PLACE_TCL = $(HERE)/derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HERE)/derate.tcl

# Plain fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
