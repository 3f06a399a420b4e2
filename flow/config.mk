# ==============================================================================
# config.mk -- ORFS settings for the self-test sequencer
# ==============================================================================

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(SEQ_ROOT)/flow/seq.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Slowest and fastest views for a digital supply of 1.62 to 1.98 V from -40
# to 85 C. The kit has no fast view above 1.95 V, so the 5% early derate and
# the hold margin must cover the last 30 mV.
LIB_DIR              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# A fixed die wide enough for two straps of each upper power layer
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 10 10 90 90
export PLACE_DENSITY = 0.50
