# Decoder on ihp-sg13g2

export DESIGN_NAME = decoder
export PLATFORM = ihp-sg13g2

# Sources
# $readmemh gets the table as an absolute path to the copy that run.py puts in the run folder,
# because Yosys runs elsewhere and would not find the default relative path
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/decoder.sv)
export SDC_FILE = $(FLOW_DIR)decoder.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = TABLE_FILE {"$(abspath $(WORK_HOME))/code_table.mem"}

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
# The power ring needs a core of 100 um a side or more, about three times what the logic needs.
# The core edges sit on whole sites (0.48 um) and rows (3.78 um), because the floorplan moves
# them inward to the next ones.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 19.2 18.9 120 120.96
export PLACE_DENSITY = 0.65

# Clock tree
# Liberty limits every fanout to 8, the clock net too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid. These pitches and a larger layer adjustment route in
# about a third of the time.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Shared machine
export NUM_CORES = 2
