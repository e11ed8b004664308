# The digital block (trim search and fuse programming) through the kit's stock OpenROAD flow
# (ORFS, $FLOW_HOME), run by benches/flow.py as:
# make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder>
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = bacora_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bacora_logic.sv $(FLOW_DIR)/../rtl/trim_search.sv \
                       $(FLOW_DIR)/../rtl/fuse_prog.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# About 1060 cells, 14940 um2 after synthesis (the trim search and the fuse programming): 40 %
# utilisation leaves room for the clock tree and the resizer; the die is then about 230 um square.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at both Liberty corners, as benches/flow.py judges them, with a little hold margin.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree: 8 registers a leaf buffer, and
# buffers every 50 um, so that the root does not drive all 16 leaves (it did at 100 um).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Fill without the decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
