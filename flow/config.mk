# tetgate_bist on ihp-sg13g2

export DESIGN_NAME = tetgate_bist
export DESIGN_NICKNAME = tetgate_bist
export PLATFORM = ihp-sg13g2

# Sources and constraints
export BIST_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BIST_FLOW_DIR)../rtl/tetgate_bist.sv
export SYNTH_HDL_FRONTEND = slang

# The SDC carries the measured scale factors, so run.py writes it and passes its path.
export SDC_FILE = $(BIST_SDC_FILE)

# Kit corners
# The kit's own Liberty is read in place of the platform's older copy, and synthesis
# maps against the slow one.
export KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.2

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(BIST_FLOW_DIR)tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 binds the tree too. Leaves get 8 sinks at most, and a
# buffer every 50 um keeps the root within the limit (at 100 um it drove 16).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
export FASTROUTE_TCL = $(BIST_FLOW_DIR)fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
