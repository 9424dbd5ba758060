# The central cells' routed block. FLOW_HOME's Makefile reads this with PLATFORM_DIR,
# UMTESS_NETLIST and NUM_CORES set by the project's Makefile.
export DESIGN_NAME = umtess_central_slice
export DESIGN_NICKNAME = central
export PLATFORM = umtess_sky130hd
export DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# The netlist is structural and is flattened by the Makefile's own Yosys run.
export SYNTH_NETLIST_FILES = $(UMTESS_NETLIST)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65

# The block must hold only the cells of the central configuration, so nothing may
# add, remove or resize an instance.
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_LAST_GASP = 1

export OR_SEED = 1
export PRE_RESIZE_TCL = $(DESIGN_DIR)/keep_netlist.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/keep_netlist.tcl
