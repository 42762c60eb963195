# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the channel controller
# ------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = controller
export DESIGN_NICKNAME    = controller
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang

# Counts of the 100 kOhm decade, the widest counters of the three images
export VERILOG_TOP_PARAMS = START_CLOCKS 72 READY_CLOCKS 72 STEP_CLOCKS 2

export SDC_FILE       = $(FLOW_DIR)/controller.sdc
export CONTROLLER_SDC = $(FLOW_DIR)/controller.sdc

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
# The kit's Liberty, since sign-off reads the kit and not the platform's copy
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# routing and finish
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
