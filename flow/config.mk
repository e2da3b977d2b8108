flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/sequencer.sv)
export SDC_FILE      = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# CORNERS
# The flow repairs every corner it loads, not only the typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# plain fillers; the platform list also places decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
