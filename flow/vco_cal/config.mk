# Calibration logic on ihp-sg13g2

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = vco_cal
export DESIGN_NICKNAME = vco_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/vco_cal.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the fout period, since the platform's scan of the SDC finds only a literal period
export ABC_CLOCK_PERIOD_IN_PS = 667

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan on the site grid (0.48 um by 3.78 um), with a core over 100 um for the power ring
export DIE_AREA = 0 0 135.84 139.86
export CORE_AREA = 17.76 18.90 118.08 120.96
export PLACE_DENSITY = 0.60

# Root the fout/2 tree on a buffer after the divider flop
export POST_FLOORPLAN_TCL = $(FLOW_DESIGN_DIR)/half_root.tcl

# Build the trees, then repair against port budgets taken from them
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# Pass the SDC to the hooks under a name of its own, because the flow unsets SDC_FILE after synthesis
export VCO_CAL_SDC = $(FLOW_DESIGN_DIR)/constraint.sdc

# Route on the cells' grid
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Fill without decaps, ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/fill_before_route.tcl
