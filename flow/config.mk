# flash4_enc through ORFS on ihp-sg13g2. PROJECT_ROOT and WORK_HOME come from flow/run.tcl.
export DESIGN_NAME = flash4_enc
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/flash4_enc.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/flash4_enc.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

# The stock flow repairs one corner unless given both; hold is repaired with 50 ps in hand.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The power ring needs a core of 100 um or more, 20 um inside the die: 209 sites
# of 0.48 um by 27 rows of 3.78 um, its corners on the site grid.
export DIE_AREA  = 0 0 141 148
export CORE_AREA = 20.16 22.68 120.48 124.74

# The platform's tracks miss the cells' grid; run.tcl writes tracks of 0.48 x 0.42 um
# on Metal1 to Metal5 into the work folder. With FASTROUTE_TCL empty the flow applies
# ROUTING_LAYER_ADJUSTMENT instead of the platform's 0.05.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree: Liberty's fanout limit of 8 binds the leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# each corner's worst slack, for flow/reports.tcl; run.tcl writes the hook
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corner_slack.tcl
