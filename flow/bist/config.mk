# Rhovell self-test stock flow

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = rhovell_bist
export DESIGN_NICKNAME = rhovell_bist

# Sources beside this file
export BIST_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES  = $(abspath $(BIST_FLOW_DIR)/../../rtl/rhovell_bist.sv)
export SDC_FILE       = $(BIST_FLOW_DIR)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid on the cell pitch
export MAKE_TRACKS   = $(BIST_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_FLOW_DIR)/fastroute.tcl

# Fill cells without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
