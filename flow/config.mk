# ==================================================================
# config.mk  ORFS design configuration of the sequencer
# ==================================================================
export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(MELCOR_ROOT)/rtl/seq.sv
export SDC_FILE      = $(MELCOR_ROOT)/flow/seq.sdc

# ---- corners ----
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan ----
# The platform's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA    = 0 0 140 140
export CORE_AREA   = 20 20 120 120
export MAKE_TRACKS = $(MELCOR_ROOT)/flow/tracks.tcl

# ---- clock tree ----
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- routing ----
export FASTROUTE_TCL = $(MELCOR_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
