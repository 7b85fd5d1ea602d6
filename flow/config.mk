# ALKIR sequencer on sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = alkir_sequencer
export PLATFORM    = sky130hd

# Read the SystemVerilog directly through the slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/alkir_sequencer.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# Time two corners in every session. The slow view is the nearest library at
# or below ss_cold (1.71 V, -20 C) and the fast view the nearest at or above
# ff_hot (1.89 V, 85 C), because the kit has no views at those exact points.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Size the die
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# Repair with some margin
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Write the slack of each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_report.tcl

# Run on one thread. Four threads spent 1,057 s of CPU for 650 s of wall
# time, one thread 647 s for the same wall time and the same figures.
export NUM_CORES = 1
