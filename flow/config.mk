export DESIGN_NAME = osc_check
export PLATFORM    = ihp-sg13g2

# paths count from the run folder, which holds a copy of this file
RUN_FOLDER := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(RUN_FOLDER)osc_check.sv
export SDC_FILE      = $(RUN_FOLDER)osc_check.sdc

# timing at the slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# area-driven mapping, since the 16 MHz clock leaves most of the period free
export ABC_AREA = 1

# floorplan
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.5

# the platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(RUN_FOLDER)tracks.tcl
export FASTROUTE_TCL = $(RUN_FOLDER)fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
