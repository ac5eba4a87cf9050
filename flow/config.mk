HOLDTUNE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = holdtune_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(HOLDTUNE_FLOW)/../rtl/holdtune_cal.sv)
export SDC_FILE = $(HOLDTUNE_FLOW)/holdtune_cal.sdc

# abc scratch files
export TMPDIR = /tmp

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cell grid, which slows routing
export MAKE_TRACKS = $(HOLDTUNE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HOLDTUNE_FLOW)/fastroute.tcl

# clock tree
# the Liberty fanout limit of 8 holds on the clock tree too, so leaf clusters stay at 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
