# ============================================================================
# config.mk   ORFS configuration of gwalt_ctrl on sky130hd
# ============================================================================

export DESIGN_NAME        = gwalt_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/gwalt_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.74 54.4
export PLACE_DENSITY      = 0.35

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

SKY130_HD_LIB             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
