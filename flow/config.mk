# ============================================================================
# config.mk  -  ORFS configuration of the correction logic
# ============================================================================

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = herpipe_correct
export DESIGN_NICKNAME = herpipe_correct
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCES)/../rtl/herpipe_correct.sv
export SDC_FILE           = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# corners
# ============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ============================================================================
# floorplan
# ============================================================================

# The core's corner sits on the 0.48 by 0.42 um track grid and on a 3.78 um
# row boundary, so that the cell pins fall on tracks. The margin of about
# 18 um holds the platform's power ring.
export DIE_AREA       = 0 0 107.52 105.84
export CORE_AREA      = 17.76 18.9 89.76 86.94
export IO_CONSTRAINTS = $(FLOW_SOURCES)/pins.tcl
export MAKE_TRACKS    = $(FLOW_SOURCES)/tracks.tcl

# ============================================================================
# placement, clock tree and repair
# ============================================================================

export PLACE_DENSITY     = 0.50
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ============================================================================
# routing and fill
# ============================================================================

export FASTROUTE_TCL        = $(FLOW_SOURCES)/fastroute.tcl
export OR_SEED              = 7
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCES)/fill.tcl
