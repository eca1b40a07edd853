# column_logic through the stock flow; PROJECT_ROOT is set by tyrslope.flow
export DESIGN_NAME = column_logic
export DESIGN_NICKNAME = column_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/row_sequencer.sv \
                       $(PROJECT_ROOT)/rtl/column_counter.sv \
                       $(PROJECT_ROOT)/rtl/column_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the counter apart, so that its power can be read from the routed netlist
export SYNTH_HIERARCHICAL = 1
export SYNTH_MINIMUM_KEEP_SIZE = 0

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing on the cells' own grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Filler cells only, because decap cells inserted as fill after routing break the rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
