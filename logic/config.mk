# Durqan logic on the stock flow, ihp-sg13g2

LOGIC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = durqan_logic
export DESIGN_NICKNAME = durqan_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_HOME)/durqan_logic.sv
export SDC_FILE = $(LOGIC_HOME)/durqan_logic.sdc

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.40

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment route in a third of the time.
export MAKE_TRACKS = $(LOGIC_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_HOME)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread on a shared machine
export NUM_CORES = 1
