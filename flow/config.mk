# =============================================================================
# config.mk             ORFS design settings for hodec_ctrl
# =============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = hodec_ctrl
export DESIGN_NICKNAME    = hodec_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/hodec_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The margin keeps the edge pins on met3 clear of the via stacks of the
# outer met4 straps, which broke metal spacing with the default of 1 um.
export CORE_UTILIZATION   = 25
export CORE_MARGIN        = 10
export PLACE_DENSITY      = 0.45

# -----------------------------------------------------------------------------
# Timing corners
# -----------------------------------------------------------------------------
# The slow view is below the 1.7 V and -20 C corner of the macro, and the fast
# one above 1.9 V, so both bound the operating range.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
