export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar.sv
export SDC_FILE = $(PROJECT_DIR)/flow/sar.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# KIT LIBERTY
# The platform carries an older copy of the kit's Liberty, so point at the kit's own.
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# FLOORPLAN
# The core sits on the site grid of 0.48 by 3.78 um, inside the platform's power ring.
export DIE_AREA = 0 0 161.28 154.98
export CORE_AREA = 20.16 18.90 141.12 136.08
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

# FILL WITHOUT DECAP CELLS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
