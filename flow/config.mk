export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 2500

# ABC maps for area. Its delay script sized the whole of ctrl for the 2.5 ns
# ring clock, which only the two counters see, into a netlist a fifth larger
# that routed slowly.
export ABC_AREA = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# A loose floorplan, because the trim's netlist routes much faster with room
# to spare and the larger die costs little slack.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export IO_CONSTRAINTS   = $(FLOW_DIR)/io.tcl

# Pins stay off the left and right edges, where the Metal1 rails end in via
# stacks to the ring. A clock pin there met a Metal3 spacing error against
# VDD that took the router 20 more iterations to clear.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:*

# clock tree
# The Liberty fan-out limit of 8 holds on clock nets too, so the leaf
# clusters stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in post_cts.tcl instead, once the SDC has
# been read again with the clocks propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC_FILE = $(FLOW_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
