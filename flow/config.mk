# Sequencer, stock OpenROAD flow

# Design
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_FOLDER)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# Give synthesis the period, because the SDC names it through a variable
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Slow and fast timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# Keep the core 20 um inside the die, so that the power ring fits
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.60

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Clock tree
# Keep clusters at 8, since the kit's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
# Buffer the root every 50 um, or it drives all 16 branches of so small a tree
export CTS_BUF_DISTANCE = 50

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Fill
# Leave the decap cells out, because they break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack at each corner, after the flow's own final report
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_report.tcl

# Run
export OR_SEED = 7
export NUM_CORES = 2
