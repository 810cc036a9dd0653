# Band-select logic, sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM = sky130hd
export DESIGN_NAME = bandsel
export DESIGN_NICKNAME = bandsel

# Sources
export VERILOG_FILES ?= $(abspath $(FLOW_DIR)/../rtl/bandsel.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners for repair
# The kit has no view at 1.62 V and 105 C or at 1.98 V and -40 C. The nearest are used,
# 1.60 V at 100 C for slow and 1.95 V at -40 C for fast.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Threads
export NUM_CORES = 2
