# Ricora counter flow configuration

FLOW_DIRECTORY := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIRECTORY)/..)
LIBERTY_DIRECTORY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = ricora_counter
export DESIGN_NICKNAME = ricora_counter
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ricora_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIRECTORY)/ricora_counter.sdc

# Timing corners
# The stock flow repairs a single corner unless both are given here.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIRECTORY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIRECTORY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Timing repair
# Hold is repaired to 0.1 ns so that the routed parasitics, which the repair does not see, leave it positive.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT = 100

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIRECTORY)/corner_report.tcl
