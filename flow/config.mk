# ==============================================================================
# config.mk -- sn_cfg through the kit's stock OpenROAD flow
# ==============================================================================
# ---- sources -----------------------------------------------------------------
# project root: set by flow.py, else
# found from this file's place
ifndef SN_ROOT
SN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
SN_FLOW := $(SN_ROOT)/flow

export DESIGN_NAME         = sn_cfg
export PLATFORM            = ihp-sg13g2
export VERILOG_FILES       = $(SN_ROOT)/logic/sn_cfg.sv
export SDC_FILE            = $(SN_FLOW)/sn_cfg.sdc
# SystemVerilog: Yosys's built-in slang
export SYNTH_HDL_FRONTEND  = slang

# ---- corners -----------------------------------------------------------------
# repair both corners, not typical alone
export CORNERS             = slow fast
# hold margin: for extraction's change
export HOLD_SLACK_MARGIN   = 0.10
export SETUP_SLACK_MARGIN  = 0.0

# ---- floorplan ---------------------------------------------------------------
# power ring: core of 100 um or more,
# 20 um inside the die
export DIE_AREA            = 0 0 140 140
export CORE_AREA           = 20 20 120 120
# tracks on the cells' grid (faster route)
export MAKE_TRACKS         = $(SN_FLOW)/tracks.tcl

# ---- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8: leaves
export CTS_CLUSTER_SIZE    = 8
# and the root
export CTS_BUF_DISTANCE    = 100

# ---- route -------------------------------------------------------------------
# layer adjustment 0.3 (faster route)
export FASTROUTE_TCL       = $(SN_FLOW)/fastroute.tcl
# fill cells alone, no decap cells
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
# detailed router's seed, fixed
export OR_SEED             = 7
