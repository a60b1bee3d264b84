export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = secmask_controller
export DESIGN_NICKNAME = secmask_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/secmask_controller.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and timing at both corners of the kit's Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells among the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
