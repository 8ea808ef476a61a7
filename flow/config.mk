# mi_logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mi_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/mi_logic.sv
export SDC_FILE = $(FLOW_DIR)/mi_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Map for area, since the 62.5 ns period leaves ample slack
export ABC_AREA = 1

# Size the die
# At 65 % the hold buffers that CTS adds no longer fit in the rows, so 60 % is the densest start.
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.70
