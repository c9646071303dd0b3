export DESIGN_NAME = pelmdac_logic
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
STDCELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pelmdac_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.3
