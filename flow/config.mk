export DESIGN_NAME        = calctl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/calctl.sv
export SDC_FILE           = $(DESIGN_DIR)/calctl.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# At 1.6 V the cold library is slower than the hot one, and both lie outside the stage's 1.7 to 1.9 V.
LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX_DIR                   = $(PDK_ROOT)/sky130A/libs.tech/openlane
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RCX_RULES     = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES     = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre
export HOLD_SLACK_MARGIN  = 0.2

# FLOORPLAN
# The power straps repeat every 27 um, so the core spans three pitches. The cells fill half of it.
export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 5.52 5.44 84.64 84.32
export PLACE_DENSITY      = 0.5
