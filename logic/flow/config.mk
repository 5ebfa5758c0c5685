FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = aaf_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../aaf_tune.sv $(FLOW_DESIGN_DIR)/../aaf_control.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/aaf_control.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# SLOW_LIB_FILES and FAST_LIB_FILES come from the project's Makefile, which gives the report the same
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 7
export NUM_CORES = 2
