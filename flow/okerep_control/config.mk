# okerep_control on sky130hd, stock flow, run by flow/okerep_control/run_flow.sh
export DESIGN_NAME = okerep_control
export DESIGN_NICKNAME = okerep_control
export PLATFORM = sky130hd

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../../rtl/okerep_control.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners that the script times
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.2

# The pins sit on met3 at the die edge. With the default 1 um margin they came within spacing of
# the core's power rails, which the router could not clear, so the core is set 4 um in.
export CORE_UTILIZATION = 25
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5
