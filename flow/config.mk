export DESIGN_NAME = galtone_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/galtone_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both are repaired in one session, setup at the slow corner and hold at the fast one.
KIT_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Margins for the kit's RC extremes, which the flow bench extracts in place of the flow's own RC.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# FLOORPLAN
# Cells take 44% of the core after synthesis and 53% with the flow's buffers and taps; the core
# holds three of the grid's met5 straps (27.2 um pitch).
export DIE_AREA  = 0 0 92 92
export CORE_AREA = 5.52 5.44 86.48 86.48
export PLACE_DENSITY = 0.45
