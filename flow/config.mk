FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

# The flow takes the netlist of make rtl, not the RTL. scripts/synth.tcl puts the reset
# latches and the line drivers onto kit cells by name, which the flow's own synthesis would
# not, and the whole circuit simulates exactly that netlist.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/rtl/controller.v
export SDC_FILE = $(FLOW_DIR)/controller.sdc

# the flow erases SDC_FILE before clock tree synthesis, and post_cts.tcl sources the SDC again
export CONTROLLER_SDC = $(FLOW_DIR)/controller.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# ports are wired straight to the array and the decoder, so no port buffers
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# clock tree
# clk gates wl_en, wen, rsel_b and pre_b and closes the latches straight from the port, as
# the whole circuit simulates it, so the tree is built on din_gate_n alone. repair_timing
# stops with ODB-0445 on a tree built with non-default rules.
export CTS_ARGS = -clk_nets din_gate_n -sink_clustering_enable -repair_clock_nets -apply_ndr none

# timing repair after the tree, with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# A latch that borrows reports exactly zero setup slack at D. Any setup margin makes
# repair_timing speed up the inputs in front of it, hold buffers included, for no gain.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0

export OR_SEED = 7
