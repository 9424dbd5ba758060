# umtess: every view of the leaf cells, then the tests and sign-off.

PYTHON ?= python3
CONFIG := signoff/central.toml
CELLS := umtess__tap_1 umtess__fill_1 umtess__fill_2 umtess__mux2tg_1 umtess__cfglatch_1 \
         umtess__cfgsram_1 umtess__mux4pass_1 umtess__famirror_1
TIMED := umtess__mux2tg_1 umtess__cfglatch_1 umtess__cfgsram_1 umtess__mux4pass_1 umtess__famirror_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60
SOURCES := $(wildcard umtess/*.py umtess/cells/*.py) rules/sky130.toml
VENV := build/venv

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/umtess_site.lef
EXTRACTED := $(TIMED:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/liberty/central_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all gds lef liberty verilog area views pin-access routed margin storage test signoff check clean

all: gds lef liberty verilog area

gds: $(GDS)
lef: $(LEF)
liberty: $(LIBERTY)
verilog: $(VERILOG)

$(GDS) &: $(SOURCES)
	$(PYTHON) -m umtess gds build/gds

$(LEF) &: $(SOURCES)
	$(PYTHON) -m umtess lef build/lef

# CHARACTERISATION
# The netlists come from signoff's own extraction, which is the one its arcs
# check simulates again.
$(EXTRACTED) &: $(GDS) $(wildcard cdl/*.cdl) $(CONFIG)
	signoff extract $(CONFIG) $(TIMED)

$(LIBERTY) &: $(EXTRACTED) $(wildcard umtess/characterise/*.py)
	$(PYTHON) -m umtess.characterise --config $(CONFIG) --out build/liberty

$(VERILOG) &: liberty/central_tt_025C_1v80.lib $(wildcard verilog/*.v) umtess/verilog.py
	$(PYTHON) -m umtess verilog build/verilog

area: runs/area_central.md

runs/area_central.md: $(TIMED:%=lef/%.lef) umtess/area.py
	$(PYTHON) -m umtess area $@

# Copy freshly built views over the committed ones, after a change that moves them.
views: all
	cp build/lef/*.lef lef/
	cp build/liberty/*.lib liberty/
	cp build/verilog/*.v verilog/

# PIN ACCESS
# Four of each row cell on our site, one in each orientation, routed by OpenROAD
# on met1 to met3 with the sky130hd technology LEF and tracks of OpenROAD-flow-scripts.
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A

pin-access: lef
	FLOW_HOME=$(FLOW_HOME) $(PYTHON) flow/pin_access/check.py build/lef build/pin_access

# ROUTED BLOCK
# A copy of the sky130hd platform with our site, cells, views and rails, made afresh
# for each run, and the slice of flow/central placed and routed on it with the
# flow's fixed seed. The RC rules are the kit's nominal OpenRCX rules.
ROUTED := build/central
ROUTED_PLATFORM := $(ROUTED)/platform
ROUTED_RESULTS := $(ROUTED)/results/umtess_sky130hd/central/base
ROUTED_LOGS := $(ROUTED)/logs/umtess_sky130hd/central/base
ROUTED_LEF := lef/umtess_site.lef $(CELLS:%=lef/%.lef)

routed: $(ROUTED_RESULTS)/6_final.gds
	$(PYTHON) flow/central/report.py --results $(ROUTED_RESULTS) --logs $(ROUTED_LOGS) \
	  --netlist $(ROUTED)/slice_netlist.v --out $(ROUTED)/report --report $(ROUTED)/report.md
	$(PYTHON) flow/central/simulate.py $(ROUTED_RESULTS)/6_final.v $(ROUTED)/simulation

$(ROUTED)/slice_netlist.v: flow/central/slice.v liberty/central_tt_025C_1v80.lib
	mkdir -p $(ROUTED)
	yosys -q -l $(ROUTED)/yosys.log -p "read_liberty -lib liberty/central_tt_025C_1v80.lib; \
	  read_verilog flow/central/slice.v; hierarchy -check -top umtess_central_slice; flatten; \
	  opt_clean -purge; rename -unescape; check -assert; write_verilog -noattr $@"

$(ROUTED)/platform.stamp: $(wildcard flow/central/platform/*) $(ROUTED_LEF) $(LIBERTY:build/%=%) $(GDS)
	rm -rf $(ROUTED_PLATFORM)
	mkdir -p $(ROUTED_PLATFORM)
	cp -r $(FLOW_HOME)/platforms/sky130hd/. $(ROUTED_PLATFORM)
	rm -rf $(ROUTED_PLATFORM)/lib/* $(ROUTED_PLATFORM)/gds/* $(ROUTED_PLATFORM)/cdl $(ROUTED_PLATFORM)/rcx_patterns.rules \
	  $(ROUTED_PLATFORM)/lvs $(ROUTED_PLATFORM)/lef/sky130_fd_sc_hd_merged.lef
	cp $(PDK_ROOT)/$(PDK)/libs.tech/openlane/rules.openrcx.$(PDK).nom.calibre \
	  $(ROUTED_PLATFORM)/rcx_patterns.rules
	{ sed '/^END LIBRARY/d' lef/umtess_site.lef; \
	  for lef in $(CELLS:%=lef/%.lef); do sed -n '/^MACRO/,/^END umtess/p' $$lef; echo; done; \
	  echo "END LIBRARY"; } > $(ROUTED_PLATFORM)/lef/umtess_merged.lef
	cp $(LIBERTY:build/%=%) $(ROUTED_PLATFORM)/lib/
	cp $(GDS) $(ROUTED_PLATFORM)/gds/
	cp flow/central/platform/* $(ROUTED_PLATFORM)/
	touch $@

# The thread count is fixed as well, at the count where the result was seen to repeat.
$(ROUTED_RESULTS)/6_final.gds: $(ROUTED)/slice_netlist.v $(ROUTED)/platform.stamp \
                               flow/central/config.mk flow/central/constraint.sdc flow/central/keep_netlist.tcl
	rm -rf $(ROUTED)/logs $(ROUTED)/objects $(ROUTED)/reports $(ROUTED)/results
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/central/config.mk) \
	  FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(abspath $(ROUTED)) PLATFORM_DIR=$(abspath $(ROUTED_PLATFORM)) \
	  UMTESS_NETLIST=$(abspath $(ROUTED)/slice_netlist.v) NUM_CORES=2

# SWITCH MUX MARGIN
# The margin deck at all 20 corners of the operating range on the extracted netlist,
# with the rise and fall limits of benches/mux4pass_margin_limits.toml; the
# configuration holds no fs or sf corner, so this is the gate for them.
# MARGIN_NETLIST=FILE runs another netlist of the cell instead, such as a variant of
# the sizing study (python3 benches/mux4pass_sizing.py --write VARIANT FILE).
MARGIN_JOBS ?= 2
MARGIN_NETLIST ?=

margin: $(EXTRACTED)
	$(PYTHON) benches/mux4pass_margin.py --jobs $(MARGIN_JOBS) --report build/mux4pass_margin.md \
	  $(if $(MARGIN_NETLIST),--netlist $(MARGIN_NETLIST))

# CONFIGURATION CELL STORAGE
# The write, retention, disturb and power-up decks of the configuration cell at all
# 20 corners of the operating range on the extracted netlists of the cell and the
# switch mux, judged against the limits of their rows in signoff/central.toml.
STORAGE_JOBS ?= 2

storage: $(EXTRACTED)
	$(PYTHON) benches/cfgsram_storage.py --jobs $(STORAGE_JOBS) --report build/cfgsram_storage.md

# TESTS AND SIGN-OFF
$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest

# The pin capacitance cross-check reads the extracted netlist.
test: $(VENV)/bin/pytest $(GDS) $(EXTRACTED) routed
	$(VENV)/bin/python -m pytest -q tests

signoff: all routed
	signoff run $(CONFIG)

check: all routed test margin storage
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
