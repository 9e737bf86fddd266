# trim_dec on the stock OpenROAD flow, sky130hd

export DESIGN_NAME = trim_dec
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The gate netlist is the one that the logic bench simulates. The flow must not synthesise its
# own, because the select has to stay one mux2 a bit.
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/trim_dec/trim_dec.v
export SDC_FILE = $(FLOW_DIR)/trim_dec.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core edges lie on the unithd site grid (0.46 by 2.72 um), and the cells fill about a quarter.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# The netlist brings its own output drivers. With the defaults, timing-driven placement removes all
# 19 of its buffers and port buffering puts a clkdlybuf4s15_1 on every pin.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
