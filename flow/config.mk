# ==========================================================================
#  config.mk -- OpenROAD flow settings for heron_logic
# ==========================================================================

HERON_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# --------------------------------------------------------------------------
#  Design
# --------------------------------------------------------------------------

export DESIGN_NAME        = heron_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(HERON_ROOT)/rtl/heron_synchronizer.sv \
                            $(HERON_ROOT)/rtl/heron_flip_counter.sv \
                            $(HERON_ROOT)/rtl/heron_frame.sv \
                            $(HERON_ROOT)/rtl/heron_logic.sv
export SDC_FILE           = $(HERON_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# --------------------------------------------------------------------------
#  Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# --------------------------------------------------------------------------
#  Routing grid
# --------------------------------------------------------------------------
# The platform's own tracks miss the cells' pins and made pin access take
# most of a 30-minute run, so the tracks follow the tech LEF instead.

export MAKE_TRACKS        = $(HERON_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(HERON_ROOT)/flow/fastroute.tcl

# --------------------------------------------------------------------------
#  Timing repair
# --------------------------------------------------------------------------
# The flow repairs both corners that the final timing judges. Its hold
# repair sees no derate and an earlier Liberty, which took about 50 ps off a
# 100 ps margin at the fast corner, so 200 ps is kept.

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.2

# --------------------------------------------------------------------------
#  Clock tree
# --------------------------------------------------------------------------
# The library limits every net to a fanout of 8, the clock tree included.
# With 100 um between buffers the root drove all 16 leaf buffers, so the
# distance is halved to add a level of branch buffers.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# --------------------------------------------------------------------------
#  Fill
# --------------------------------------------------------------------------
# Only plain fill cells are placed. The platform's default list also holds
# decap cells, which are kept out of the rows.

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
