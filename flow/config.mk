# Sequencer on sky130hd through the stock ORFS flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The flow takes abc's delay target from the SDC with sed, which cannot read a
# Tcl variable, so the period (100 ns) is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Yosys's generic abc pass is skipped. The flow maps the logic with abc
# against the Liberty afterwards anyway.
export SYNTH_ARGS = -noabc

# Timing corners for repair and reports
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 5 5 95 95
export PLACE_DENSITY = 0.50

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# per-corner slack metrics
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
