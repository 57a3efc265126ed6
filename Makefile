# sumweigh library build

SHELL := /bin/bash

# Row cells, each drawn from its network in gen/NAME.tcl
ROWS := enbuf_x2
BUILT := crtl_core crtl_tg_maj3 crtl_tg_and4 $(ROWS)

# Threshold gates and their parameters
GATES := crtl_tg_maj3 crtl_tg_and4
crtl_tg_maj3_PARAMETERS := -weights "1 1 1" -threshold 2
crtl_tg_and4_PARAMETERS := -weights "1 1 1 1" -threshold 4

# Enable drivers, characterised on signoff's own extraction beside the gates
DRIVERS := enbuf_x2

GATE_SOURCES := gen/sumweigh gen/network.tcl gen/schematic.tcl gen/verilog.tcl gen/netlist.sh char/liberty.tcl

# Shared input networks of the counters, by their number of inputs
SHARES := cap_share7 cap_share15
cap_share7_INPUTS := 7
cap_share15_INPUTS := 15
SHARE_SOURCES := gen/sumweigh gen/network.tcl gen/schematic.tcl gen/netlist.sh
BUILT += $(SHARES)

# Counters, each drawn twice: first with nominal thresholds into
# build/calibration, whose extracted netlist calibrates them at the typical
# corner, then with the calibrated capacitors into build. A fault's build
# redraws a counter with make -o build/net/NAME.calibration.tcl, so that the
# calibration is not measured again on the faulty drawing.
COUNTERS := cnt73_s
cnt73_s_INPUTS := 7
COUNTER_PARTS := crtl_core_slice cap_share7 enbuf_x2
COUNTER_SOURCES := gen/sumweigh gen/network.tcl gen/schematic.tcl gen/netlist.sh gen/template.tcl \
	$(wildcard gen/layout/*.tcl) gen/layout/run_magic.sh \
	$(COUNTER_PARTS:%=build/xschem/%.sym) $(COUNTER_PARTS:%=build/gds/%.gds) $(COUNTER_PARTS:%=build/lef/%.lef)
BUILT += $(COUNTERS)

# Corners of the specification's limits, one Liberty file each
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBERTY := $(CORNERS:%=build/lib/sumweigh_%.lib)
JOBS ?= $(shell nproc)

.PHONY: all schematics layout extracted liberty verilog block views pictures test signoff klayout_lvs check study clean

all: schematics layout liberty verilog block extracted

# xschem views and netlists
schematics: $(BUILT:%=build/xschem/%.spice) build/xschem/crtl_core_slice.spice

verilog: $(GATES:%=build/verilog/%.v) $(DRIVERS:%=build/verilog/%.v)

build/xschem/crtl_core.sch build/xschem/crtl_core.sym &: gen/schematic.tcl gen/crtl_core.tcl
	tclsh gen/schematic.tcl gen/crtl_core.tcl build/xschem

# crtl_core with R and P as pins, a subcell of the counters that the
# sign-off checks inside them, so it is not in BUILT
build/xschem/crtl_core_slice.sch build/xschem/crtl_core_slice.sym &: gen/schematic.tcl gen/crtl_core_slice.tcl gen/crtl_core.tcl
	tclsh gen/schematic.tcl gen/crtl_core_slice.tcl build/xschem

build/xschem/%.spice: build/xschem/%.sch build/xschem/%.sym gen/netlist.sh
	sh gen/netlist.sh $<

# Gate schematics, netlists and Verilog models, then layouts, GDS and LEF.
# The gates read crtl_core's symbol and place its layout.
define gate_rules
build/xschem/$(1).sch build/xschem/$(1).sym build/xschem/$(1).spice &: $(GATE_SOURCES) build/xschem/crtl_core.sym
	gen/sumweigh gate $(1) $$($(1)_PARAMETERS) -views schematic

build/verilog/$(1).v: $(GATE_SOURCES) $(LIBERTY)
	gen/sumweigh gate $(1) $$($(1)_PARAMETERS) -views verilog -liberty "$(LIBERTY)"

build/gds/$(1).gds build/lef/$(1).lef &: $(GATE_SOURCES) gen/template.tcl $(wildcard gen/layout/*.tcl) \
		gen/layout/run_magic.sh build/gds/crtl_core.gds build/lef/crtl_core.lef
	gen/sumweigh gate $(1) $$($(1)_PARAMETERS) -views layout
endef
$(foreach gate,$(GATES),$(eval $(call gate_rules,$(gate))))

# Shared input networks: schematics, netlists, layouts, GDS and LEF, and the
# unit-capacitor report, which make views copies into doc
define share_rules
build/xschem/$(1).sch build/xschem/$(1).sym build/xschem/$(1).spice &: $(SHARE_SOURCES)
	gen/sumweigh share $(1) -inputs $$($(1)_INPUTS) -views schematic

build/gds/$(1).gds build/lef/$(1).lef &: $(SHARE_SOURCES) gen/template.tcl gen/layout/share.tcl \
		gen/layout/slice.tcl gen/layout/draw.tcl gen/layout/build.tcl gen/layout/run_magic.sh
	gen/sumweigh share $(1) -inputs $$($(1)_INPUTS) -views layout
endef
$(foreach share,$(SHARES),$(eval $(call share_rules,$(share))))

all: build/doc/unit_capacitors.rst

build/doc/unit_capacitors.rst: gen/sumweigh gen/network.tcl build/net/cnt73_s.calibration.tcl
	gen/sumweigh units $@ -calibration build/net/cnt73_s.calibration.tcl

views: doc/unit_capacitors.rst

doc/unit_capacitors.rst: build/doc/unit_capacitors.rst
	cp $< $@

# Counters: the nominal drawing, its extraction and calibration, then the
# calibrated drawing. signoff extract writes into build/extracted, so the
# nominal netlist is moved aside at once.
define counter_rules
build/calibration/net/$(1).tcl build/calibration/xschem/$(1).spice build/calibration/gds/$(1).gds &: $(COUNTER_SOURCES)
	gen/sumweigh counter $(1) -inputs $$($(1)_INPUTS) -out build/calibration

build/calibration/extracted/$(1).spice: build/calibration/gds/$(1).gds build/calibration/xschem/$(1).spice
	signoff extract $$(EXTRACTED:%=-D %_netlist=) -D $(1)_layout=build/calibration/gds/$(1).gds \
		-D $(1)_schematic=build/calibration/xschem/$(1).spice signoff/sumweigh.toml $(1)
	mkdir -p $$(@D)
	mv build/extracted/$(1).spice $$@

build/calibration/reduced/$(1).spice: build/calibration/extracted/$(1).spice char/reduce.tcl
	tclsh char/reduce.tcl $$< $$@

build/net/$(1).calibration.tcl: build/calibration/reduced/$(1).spice bench/calibrate.tcl bench/counter_measure.tcl
	tclsh bench/calibrate.tcl -jobs $(JOBS) $$< $$@

build/net/$(1).tcl build/xschem/$(1).sch build/xschem/$(1).sym build/xschem/$(1).spice build/gds/$(1).gds build/lef/$(1).lef &: \
		build/net/$(1).calibration.tcl $(COUNTER_SOURCES)
	gen/sumweigh counter $(1) -inputs $$($(1)_INPUTS) -calibration build/net/$(1).calibration.tcl
endef
$(foreach counter,$(COUNTERS),$(eval $(call counter_rules,$(counter))))

# Magic layout, GDS and LEF
layout: $(BUILT:%=build/gds/%.gds) $(BUILT:%=build/lef/%.lef) build/gds/crtl_core_slice.gds build/lef/crtl_core_slice.lef

build/gds/crtl_core.gds build/lef/crtl_core.lef &: gen/crtl_core.tcl gen/template.tcl $(wildcard gen/layout/*.tcl) gen/layout/run_magic.sh
	gen/layout/run_magic.sh crtl_core

build/gds/crtl_core_slice.gds build/lef/crtl_core_slice.lef &: gen/crtl_core_slice.tcl gen/crtl_core.tcl gen/template.tcl \
		$(wildcard gen/layout/*.tcl) gen/layout/run_magic.sh
	gen/layout/run_magic.sh crtl_core_slice crtl_core gen/crtl_core_slice.tcl

# Row cell schematics, layouts, GDS and LEF
define row_rules
build/xschem/$(1).sch build/xschem/$(1).sym &: gen/schematic.tcl gen/$(1).tcl
	tclsh gen/schematic.tcl gen/$(1).tcl build/xschem

build/gds/$(1).gds build/lef/$(1).lef &: gen/$(1).tcl gen/template.tcl $(wildcard gen/layout/*.tcl) gen/layout/run_magic.sh
	gen/layout/run_magic.sh $(1) row gen/$(1).tcl
endef
$(foreach row,$(ROWS),$(eval $(call row_rules,$(row))))

# Netlists that signoff extracts from the gate layouts, with their parallel
# fingers merged, which signoff and the characteriser simulate, and the
# Liberty that the characteriser measures on them at every corner
EXTRACTED := $(GATES) $(COUNTERS)
extracted: $(EXTRACTED:%=build/reduced/%.spice)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract $(EXTRACTED:%=-D %_netlist=) signoff/sumweigh.toml $*

build/reduced/%.spice: build/extracted/%.spice char/reduce.tcl
	tclsh char/reduce.tcl $< $@

liberty: $(LIBERTY) build/doc/crtl_tg_tables.rst build/doc/enbuf_tables.rst

$(LIBERTY) &: $(GATES:%=build/reduced/%.spice) $(GATES:%=build/lef/%.lef) $(wildcard char/*.tcl) \
		$(DRIVERS:%=build/extracted/%.spice) $(DRIVERS:%=build/lef/%.lef) signoff/sumweigh.limits.toml
	tclsh char/characterise.tcl -jobs $(JOBS) -out build/lib $(GATES) $(DRIVERS)

# Datasheet tables from the Liberty files
build/doc/crtl_tg_tables.rst: $(LIBERTY) char/datasheet.tcl char/liberty.tcl gen/verilog.tcl
	tclsh char/datasheet.tcl $@ $(LIBERTY)

build/doc/enbuf_tables.rst: $(LIBERTY) char/datasheet.tcl char/liberty.tcl gen/verilog.tcl
	tclsh char/datasheet.tcl -drivers $@ $(LIBERTY)

# Driver models with the typical corner's delays at the design load
$(DRIVERS:%=build/verilog/%.v): build/verilog/%.v: gen/driver.tcl gen/verilog.tcl char/liberty.tcl \
		build/lib/sumweigh_typ_1p20V_25C.lib
	tclsh gen/driver.tcl $* build/lib/sumweigh_typ_1p20V_25C.lib $@

# Routed block from flow/config.mk, placed and routed by OpenROAD-flow-scripts
# in build/flow. It is rebuilt from scratch whenever a row cell's LEF or GDS
# changes, because signoff compares the block's copy of each cell with its
# drawing.
BLOCK_CELLS := $(shell sed -n 's/^ROW_CELLS = //p' flow/config.mk)
BLOCK_RESULTS := build/flow/results/ihp-sg13g2/sumweigh_block/base

block: $(BLOCK_RESULTS)/6_final.gds

$(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds &: flow/config.mk flow/sumweigh_block.v flow/sumweigh_block.sdc \
		flow/cells.tcl $(BLOCK_CELLS:%=build/lef/%.lef) $(BLOCK_CELLS:%=build/gds/%.gds) \
		lib/sumweigh_typ_1p20V_25C.lib lib/sumweigh_slow_1p08V_125C.lib
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow NUM_CORES=$(JOBS) finish
	tclsh flow/cells.tcl $(BLOCK_RESULTS)/6_final.v flow/sumweigh_block.v || { rm -f $(BLOCK_RESULTS)/6_final.gds; exit 1; }

# Layout pictures of the datasheets, written into doc/images
pictures: $(GATES:%=build/gds/%.gds) $(ROWS:%=build/gds/%.gds) gen/layout/picture.py
	mkdir -p doc/images
	for cell in $(GATES) $(ROWS); do klayout -zz -r gen/layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/images/$$cell.png; done

# Copy the built LEF and xschem views over the committed ones. It is not part
# of all, since the sign-off compares the committed views with the built ones.
# crtl_core_slice is signed off only inside the counters, but its views are
# committed beside the library's, since the counters' schematics read them.
COMMITTED := $(BUILT) crtl_core_slice
views: $(COMMITTED:%=build/lef/%.lef) $(COMMITTED:%=build/xschem/%.sch) $(COMMITTED:%=build/xschem/%.sym) \
		$(GATES:%=build/verilog/%.v) $(LIBERTY) build/doc/crtl_tg_tables.rst \
		$(DRIVERS:%=build/verilog/%.v) build/doc/enbuf_tables.rst
	cp $(COMMITTED:%=build/lef/%.lef) lef/
	cp $(COMMITTED:%=build/xschem/%.sch) $(COMMITTED:%=build/xschem/%.sym) xschem/
	mkdir -p verilog
	cp $(GATES:%=build/verilog/%.v) verilog/
	mkdir -p lib
	cp $(LIBERTY) lib/
	cp build/doc/crtl_tg_tables.rst doc/
	cp $(DRIVERS:%=build/verilog/%.v) verilog/
	cp build/doc/enbuf_tables.rst doc/

# unit tests, then the sign-off
test:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/sumweigh.toml

# LVS of each cell with the kit's KLayout deck, in build/klayout_lvs
klayout_lvs: all
	@status=0; for cell in $(BUILT); do lvs/klayout_lvs.sh $$cell || status=1; done; exit $$status

check: all
	@start=$$(date +%s); tclsh tests/run.tcl; status=$$?; \
	echo "stage test: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); for cell in $(BUILT); do lvs/klayout_lvs.sh $$cell || status=1; done; \
	echo "stage klayout_lvs: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run signoff/sumweigh.toml || status=1; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# comparator study at schematic level, about 10 minutes on 8 cores
study: schematics
	bench/study/run.sh

clean:
	rm -rf build
