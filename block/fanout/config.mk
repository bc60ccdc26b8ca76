export DESIGN_NAME = fanout
export DESIGN_NICKNAME = fanout
export PLATFORM = andrive

export BLOCK_HOME := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES ?= $(BLOCK_HOME)/fanout.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# Eleven rows of 640 sites, so that one block shows the grid both tall and wide. The rows alternate from a VSS
# edge at the bottom, so an odd number of them leaves the top row's VDD edge free, with no row above it. The
# core's corner lies on the site and row grid, which the tracks share.
export DIE_AREA = 0 0 316.80 87.36
export CORE_AREA = 4.80 6.72 312.00 80.64
export PLACE_DENSITY = 0.5

# The flow must keep every cell of the netlist as it is.
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/keep.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export PRE_CTS_TCL = $(BLOCK_HOME)/clock.tcl
