# ==============================================================================
# config.mk: dapple_seq through the stock ORFS flow
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ---- Design ------------------------------------------------------------------
export DESIGN_NAME        = dapple_seq
export DESIGN_NICKNAME    = dapple_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/dapple_seq.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Yosys' own front end keeps gate_l's clear as the latch's reset (the kit's
# sg13g2_dllrq_1). The slang front end folds pd into the latch's enable, which
# puts pd into the clock path and leaves a hold miss of half a period there.
export SYNTH_HDL_FRONTEND =

# SDC_FILE is unset by clock tree synthesis, so post_cts.tcl reads it by this name.
export SEQ_SDC_FILE       = $(SDC_FILE)

# ---- Corners -----------------------------------------------------------------
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES          = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Hold is repaired with 100 ps to spare because the flow times both corners in
# one session, and the figures are read with one corner loaded.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# ---- Floorplan ---------------------------------------------------------------
# The core is 60 um wide because the stock grid's TopMetal1 and TopMetal2 straps
# need it. The margins hold the TopMetal ring, and the core's edges lie on the
# site grid (0.48 um by 3.78 um rows).
export DIE_AREA           = 0 0 100.32 105.84
export CORE_AREA          = 20.16 22.68 80.16 83.16
export PLACE_DENSITY      = 0.5
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ---- Clock tree --------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---- Route -------------------------------------------------------------------
# Decap cells are left out, and the fillers go in ahead of detailed routing.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/pre_route.tcl
