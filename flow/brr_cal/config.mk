# brr_cal on ihp-sg13g2 for the stock ORFS flow
export DESIGN_NAME = brr_cal
export DESIGN_NICKNAME = brr_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/brr_cal.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 110.4 109.62
export CORE_AREA = 17.76 18.9 92.64 90.72
export PLACE_DENSITY = 0.6

# The platform's tracks are off the cells' pin grid (0.48 across, 0.42 up),
# which slows the detailed router down, so we make our own.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill
# Decaps carry Metal1 inside the cell, so only the fillers are used. They go in
# ahead of detailed routing, so the route is checked with them in place.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

# run
export OR_SEED = 1
export NUM_CORES = 2
