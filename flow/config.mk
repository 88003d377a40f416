export DESIGN_NAME = filtemp_ctrl
export DESIGN_NICKNAME = filtemp_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Sources
export VERILOG_FILES = $(FLOW_DIR)/../rtl/filtemp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export CTRL_SDC = $(SDC_FILE)

# Repair and time at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
# Repair hold to 100 ps, so the fast corner stays positive after routing
export HOLD_SLACK_MARGIN = 0.1

# Floorplan on the routing grid
# The core starts on a multiple of both track pitches, 16 rows of 125 sites
export DIE_AREA = 0 0 95.52 95.76
export CORE_AREA = 17.76 17.64 77.76 78.12
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Build the clock tree within Liberty's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Route and fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
