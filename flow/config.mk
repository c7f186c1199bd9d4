# ============================================================================
# config.mk               ORFS settings of the wake-up sequencer
# ============================================================================
export DESIGN_NAME     = sequencer
export PLATFORM        = ihp-sg13g2

export FLOW_DIR       := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES   = $(FLOW_DIR)../rtl/sequencer.sv
export SDC_FILE        = $(FLOW_DIR)sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs at both extremes, with a hold margin over the 5% derate.
# The kit's own Liberty replaces the platform's older copy.
export KIT_LIBERTY        = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES      = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# A core near 60 um wide is the least that takes the platform's power ring
# and TopMetal stripes (PDN-0185 on a 43 um core).
export CORE_UTILIZATION = 15
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# The wrapper's pin cells and output drivers stand at the ports already.
export DONT_BUFFER_PORTS = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Every clock buffer leaks in power-down, and none drives more than eight
# pins at 32 MHz, so the tree takes the smallest buffer.
export CTS_BUF_LIST     = sg13g2_buf_1

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells are left out of the fill, so no cell is added that the netlist
# of the power-down bench would lack.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
