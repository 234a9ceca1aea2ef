# ==========================================================================
# config.mk   ORFS design configuration of pt_ctrl
# ==========================================================================

# Paths count from the project root, the folder above this file's, because
# the flow runs in $(FLOW_HOME).
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- Design ---------------------------------------------------------------
export DESIGN_NAME        = pt_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pt_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/pt_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners --------------------------------------------------------------
# The stock flow repairs one corner unless both are listed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---- Floorplan and placement ----------------------------------------------
# Above 60 % the core is too narrow for the stock grid's TopMetal2 straps
# (PDN-0185), before routing becomes the limit.
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(PROJECT_ROOT)/flow/tracks.tcl

# ---- Clock tree and repair ------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, so leaves stay at 8 sinks
# and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ---- Routing --------------------------------------------------------------
# Decap cells are left out of the fill, and the fill is placed before the
# detailed router so that its checks see the final rows.
export FASTROUTE_TCL        = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl
