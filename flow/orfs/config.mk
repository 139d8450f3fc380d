export DESIGN_NAME = golds_ctrl
export PLATFORM = sky130hd

export GOLDS_ROOT ?= $(abspath $(DESIGN_DIR)/../..)
export GOLDS_ORFS = $(GOLDS_ROOT)/flow/orfs
export PDK_ROOT ?= /opt/pdk
GOLDS_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(GOLDS_ROOT)/rtl/golds_cgate.sv $(GOLDS_ROOT)/rtl/golds_ctrl.sv
export SDC_FILE = $(GOLDS_ORFS)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Each golds_cgate becomes the kit's dlclkp_1, which is the same latch and AND
# as one cell, so the gate's enable gets the cell's own setup and hold to CLK.
export SYNTH_CANONICALIZE_TCL = $(GOLDS_ORFS)/cgate.tcl
export GOLDS_CGATE_CELL = $(GOLDS_ORFS)/golds_cgate_cell.v

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(GOLDS_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(GOLDS_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
# Mapping is done against the slow Liberty, where the fire count's carry path
# sets the period. The half-adder map is dropped because its ripple of ha
# cells is the slowest form of that increment.
export LIB_FILES = $(SLOW_LIB_FILES)
export ADDER_MAP_FILE :=

# The _0 sizes are too weak for a netlist on the converter output
export DONT_USE_CELLS += sky130_fd_sc_hd__*_0

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

export NUM_CORES = 2

# CLOCK TREE
# The tree's buffers switch on every decision and draw their charge from VOUT. With the
# flow's own choice, 16 clkbuf_16 for 20 flops, the no-load input current at tt read 47.7 uA
# against 36.7 uA with clkbuf_2, in the same deck (doc/failures/clock_tree_power.md); the
# largest clock net has 8 sinks in a block 77 um across, which a clkbuf_2 drives.
# The clock gates are not treated as sinks with an insertion delay of their own and no dummy
# load balances the gated trees. Otherwise the builder splits the ungated flops into a tree of
# their own behind three delay buffers, and the controller drew 26.7 uA from VOUT in place of
# 23.6 uA (doc/flow.md).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) \
  -no_insertion_delay -dont_use_dummy_load
