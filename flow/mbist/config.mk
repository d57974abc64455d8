# Self-test controller through the stock flow on sky130hd

MBIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MBIST_ROOT ?= $(abspath $(MBIST_FLOW_DIR)/../..)

export DESIGN_NAME = mbist
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(MBIST_ROOT)/rtl/mbist.sv
export SDC_FILE = $(MBIST_FLOW_DIR)/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# The kit has no 1.5 V view, so the slow corner takes the nearest below it.
# At this supply the cells are slower cold than hot, so -40 C binds, and the
# fast corner is the project's own fast end.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Left to itself, buffer_ports takes the delay cell clkdlybuf4s50_1 for every
# port, which costs 2.2 ns at the slow corner on the way to the macro.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Hold is repaired 0.1 ns past zero to leave room for the difference between
# the flow's parasitics and those of the final extraction.
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED = 1
