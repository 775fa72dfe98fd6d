# md_phase in the stock flow

export DESIGN_NAME = md_phase
export PLATFORM    = ihp-sg13g2

PHASE_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# sources
export VERILOG_FILES      = $(abspath $(PHASE_DIR)/../../rtl/md_phase.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PHASE_DIR)/constraint.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cells' 0.48 um by 0.42 um grid, so they are laid
# again on that grid, which also shortens detailed routing.
export MAKE_TRACKS   = $(PHASE_DIR)/tracks.tcl
export FASTROUTE_TCL = $(PHASE_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Fill without the decap cells, as sign-off's tool traps advise for this kit
# (closing, section ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
