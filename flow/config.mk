# ---------------------------------------------------------------------------
# config.mk  chsel through the stock OpenROAD flow
# ---------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = chsel
export DESIGN_NICKNAME = chsel
export PLATFORM        = ihp-sg13g2

# Synthesis
# read_slang takes the SystemVerilog as it stands.
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/chsel.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/chsel.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's power rings take 16.5 um outside the core.
export DIE_AREA    = 0 0 140 140
export CORE_AREA   = 20 20 120 120
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Placement and clock tree
# Liberty's fanout limit of 8 binds the clock leaves too.
export PLACE_DENSITY     = 0.5
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 17
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# Final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl

export NUM_CORES = 2
