# ----------------------------------------------------------------------------
# config.mk    ORFS design settings of the wake-up sequencer
# ----------------------------------------------------------------------------

FLOW_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME     = isoclocksigma_seq
export DESIGN_NICKNAME = isoclocksigma_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_DIR)../rtl/isoclocksigma_seq.sv
export SDC_FILE        = $(FLOW_DIR)sequencer.sdc

# Timing at both extremes
export CORNERS         = slow fast

# Floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.65

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
