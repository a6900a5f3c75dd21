# camber logic on sky130hd

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(realpath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = camber_logic
export DESIGN_NICKNAME = camber_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/camber_logic.sv \
                       $(PROJECT_DIR)/rtl/camber_sequencer.sv \
                       $(PROJECT_DIR)/rtl/camber_phase_delay.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/camber_logic.sdc

# Repair at both ends of the supply and temperature range (1.62 to 1.98 V, -20 to 85 C).
# ss_100C_1v60 is 20 mV under the lowest supply and 15 C over the hottest point. ff_n40C_1v95 is 20 C under the
# coldest point but 30 mV under 1.98 V, where the cells are about 4 % faster, which the final timing's 5 % derate covers.
# At 1.60 V some cells are slower cold, so flow/run.sh also times ss_n40C_1v60, and ff_100C_1v95 beside the fast corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Keep the phase delay's cells and nets, whose delays are set on transistors.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_phase_delay.tcl
