# acrx_bist on the ihp-sg13g2 stock flow

export DESIGN_NAME = acrx_bist
export DESIGN_NICKNAME = acrx_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ACRX_ROOT)/rtl/acrx_bist.sv
export SDC_FILE = $(ACRX_ROOT)/flow/constraint.sdc
export BIST_SDC_FILE = $(SDC_FILE)

# Slow and fast Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# Keep pins on the top and bottom edges, because Metal3 pins on the sides left a spacing error against the
# power ring's via stacks
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Keep leaves and root of the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ACRX_ROOT)/flow/post_cts.tcl

# Use tracks on the cell grid to speed up routing
export MAKE_TRACKS = $(ACRX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ACRX_ROOT)/flow/fastroute.tcl

# Fill without decap cells, which are not clean after routing on this platform
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
