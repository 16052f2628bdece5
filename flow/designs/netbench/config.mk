# OpenROAD-flow-scripts settings of netbench on ihp-sg13g2
NETBENCH_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = netbench
export DESIGN_NICKNAME = netbench
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(NETBENCH_DIR)/netbench.v
export SDC_FILE = $(NETBENCH_DIR)/constraint.sdc

export DIE_AREA = 0 0 1720 680
export CORE_AREA = 40 40 1680 640

# the netlist stays as written
export PRE_FLOORPLAN_TCL = $(NETBENCH_DIR)/keep.tcl
export POST_FLOORPLAN_TCL = $(NETBENCH_DIR)/place.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export ENABLE_DPO = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_LAST_GASP = 1

# no antenna diodes, because Magic's extresist fails on them, and no filler or decap cells
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export FILL_CELLS =
export USE_FILL = 0
export PRE_GLOBAL_ROUTE_TCL = $(NETBENCH_DIR)/layers.tcl
