export DESIGN_NAME = elaramp_diff
export DESIGN_NICKNAME = elaramp_diff
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/elaramp_diff.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's Liberty, a later revision than the platform's copy
export KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree, then repair against the ports' budgets from the built tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export ELARAMP_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Decap cells carry Metal1 inside the row and go in after routing, so only the bare fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the platform reads the period from the SDC with sed, which misses a period set by a variable
export ABC_CLOCK_PERIOD_IN_PS = 1000000
