FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME := sar_trim
export DESIGN_NICKNAME := sar_trim
export PLATFORM := sky130hd

export VERILOG_FILES := $(PROJECT_DIR)/rtl/sar_trim.sv
export SDC_FILE := $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND := slang

# CORNERS
export CORNERS := slow fast
# The macro runs up to 105 C, so the flow repairs at the hot slow library.
export SLOW_LIB_FILES := $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES := $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# A fixed die keeps the power stripes of a block this small legal.
export DIE_AREA := 0 0 80 80
export CORE_AREA := 10 10 70 70
export PLACE_DENSITY := 0.5

# REPAIR
export HOLD_SLACK_MARGIN := 0.1
export SETUP_SLACK_MARGIN := 0.1
export TNS_END_PERCENT := 100
