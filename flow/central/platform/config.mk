# The sky130hd platform of OpenROAD-flow-scripts with the umtess site, cells and rails.
# The Makefile copies the kit's platform into build/central/platform and puts this file,
# pdn.tcl, tapcell.tcl and the umtess views over it.
export PROCESS = 130

# LIBRARY
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/umtess_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/central_tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/umtess__*.gds)
export DONT_USE_CELLS =
export FILL_CELLS = umtess__fill_2 umtess__fill_1

# The library has no tie, buffer or clock cells yet. The flow is run with tie
# insertion, port buffering, timing repair and clock tree synthesis off, so these
# names are never looked up.
export TIEHI_CELL_AND_PORT =
export TIELO_CELL_AND_PORT =
export MIN_BUF_CELL_AND_PORTS =

# FLOORPLAN
export PLACE_SITE = umtess_7t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = umtess__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

# PLACE
export PLACE_DENSITY ?= 0.60

# ROUTE
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# VIEWS AND EXTRACTION
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hd.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export TEMPLATE_PGA_CFG ?= $(PLATFORM_DIR)/template_pga.cfg
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
