export DESIGN_NAME = vga_sequencer
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(dir $(realpath $(DESIGN_CONFIG)))

export VERILOG_FILES = $(realpath $(FLOW_SOURCE)../rtl/vga_sequencer.sv)
export SDC_FILE = $(FLOW_SOURCE)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period out of the SDC with a pattern that misses a period given as a variable.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# LIBERTY CORNERS
# Every view comes from the kit, which is one revision ahead of the copies under the platform.
CELL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(CELL_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# REPAIR MARGINS
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' pin grid, so Metal1 to Metal5 are redrawn at the site width (0.48 um)
# and a ninth of the row height (0.42 um). Global routing keeps 30% of each layer free, against the platform's
# 5%, to leave the detailed router room.
export MAKE_TRACKS = $(FLOW_SOURCE)tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)fastroute.tcl
export OR_SEED = 7

# FILLERS
# The platform's list also holds decap cells, which are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
