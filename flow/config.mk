#------------------------------------------------------------------------------
# config.mk  ORFS configuration of burnish_cal on sg13g2_stdcell
#------------------------------------------------------------------------------
BURNISH_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
BURNISH_ROOT := $(abspath $(BURNISH_FLOW)/..)

export DESIGN_NAME     = burnish_cal
export DESIGN_NICKNAME = burnish_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(BURNISH_ROOT)/rtl/burnish_cal.sv
export VERILOG_INCLUDE_DIRS = $(BURNISH_ROOT)/rtl
export SDC_FILE             = $(BURNISH_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# At 1 MHz every path has hundreds of nanoseconds to spare, so ABC maps for
# area.
export ABC_AREA = 1

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------
# The kit's views are at 125 C and -40 C, beyond the 0 to 70 C of the
# specification's corners.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# The core starts on the row and site grid counted from the die's origin,
# which the floorplan would otherwise snap it to.
export DIE_AREA    = 0 0 140 140
export CORE_AREA   = 19.68 18.9 120.0 120.96
export MAKE_TRACKS = $(WORK_HOME)/hooks/make_tracks.tcl

#------------------------------------------------------------------------------
# Placement and clock tree
#------------------------------------------------------------------------------
export PLACE_DENSITY          = 0.45
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# Port delays count from the tree's mean arrival, so the tree is built
# before the SDC is read again and timing is repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/hooks/post_cts.tcl
export BURNISH_SDC            = $(SDC_FILE)

#------------------------------------------------------------------------------
# Routing and finishing
#------------------------------------------------------------------------------
export FASTROUTE_TCL         = $(WORK_HOME)/hooks/fastroute.tcl
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/hooks/corner_reports.tcl

export NUM_CORES = 2
