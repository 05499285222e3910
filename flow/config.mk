# ----------------------------------------------------------------------------
# config.mk   stock ORFS settings for gvs_decoder on ihp-sg13g2
# ----------------------------------------------------------------------------

GVS_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GVS_ROOT := $(abspath $(GVS_FLOW)/..)

export DESIGN_NAME        = gvs_decoder
export DESIGN_NICKNAME    = gvs_decoder
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(GVS_ROOT)/rtl/gvs_decoder.sv
export SDC_FILE           = $(GVS_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Kept cells
# ----------------------------------------------------------------------------
# The delay cells, line drivers and merge gates are marked dont_touch right
# after synthesis, because placement removes buffers and the delay cell is a
# buffer in its Liberty. The delay cell is also dont_use, so that every one in
# the routed netlist is a chain stage and never a repair buffer.
export POST_SYNTH_TCL     = $(GVS_FLOW)/keep.tcl
export DONT_USE_CELLS     = sg13g2_dlygate4sd3_1

# The line drivers reach the ports directly.
export DONT_BUFFER_PORTS  = 1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Clock tree and routing
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Tracks on the cell grid, 0.48 um in x and 0.42 um in y
export MAKE_TRACKS        = $(GVS_FLOW)/tracks.tcl
export FASTROUTE_TCL      = $(GVS_FLOW)/fastroute.tcl
