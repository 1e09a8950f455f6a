# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of pll_ctrl on asap7
# ----------------------------------------------------------------------------

PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))..)

# ---- Design ------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = pll_ctrl
export DESIGN_NICKNAME    = pll_ctrl

export VERILOG_FILES      = $(PROJECT_HOME)/rtl/reset_sync.sv \
                            $(PROJECT_HOME)/rtl/fb_counter.sv \
                            $(PROJECT_HOME)/rtl/gray_sync.sv \
                            $(PROJECT_HOME)/rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_HOME)/flow/constraint.sdc

# ---- Corners -----------------------------------------------------------------

# The platform's default corner is the fast one, so synthesis is pointed at
# the slow Liberty and every later step repairs both corners.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ---- Floorplan and placement -------------------------------------------------

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ---- Timing repair -----------------------------------------------------------

# Timing is repaired once the tree is built, with the SDC read again so that
# the clocks are propagated and hold is judged on the real tree. The margin
# is in ps.
export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_HOME)/flow/post_cts.tcl
export PLL_CTRL_SDC           = $(SDC_FILE)
