# Phase sequencer through the stock ORFS flow on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phase_seq
export DESIGN_NICKNAME = phase_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/phase_seq.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = ROWS 40
export SDC_FILE = $(FLOW_DIR)/phase_seq.sdc

# Timing corners
# The slow view (1.60 V, 100 C) lies beyond the channel's slow end. The fast view
# (1.95 V, -40 C) is the fastest that the kit has, 30 mV short of 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Each corner's worst setup and hold path, with the final SPEF loaded
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
