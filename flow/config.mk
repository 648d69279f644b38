export DESIGN_NAME = qctl
export DESIGN_NICKNAME = qctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(QBPF_ROOT)/rtl/qctl.sv
export SDC_FILE = $(QBPF_ROOT)/flow/qctl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um or more
export DIE_AREA = 0 0 150 150
export CORE_AREA = 22 22 128 128
export PLACE_DENSITY = 0.35

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES ?= 2
