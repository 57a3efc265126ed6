# sumweigh library build

SHELL := /bin/bash
BUILT := crtl_core crtl_tg_maj3 crtl_tg_and4

# Threshold gates and their parameters
GATES := crtl_tg_maj3 crtl_tg_and4
crtl_tg_maj3_PARAMETERS := -weights "1 1 1" -threshold 2
crtl_tg_and4_PARAMETERS := -weights "1 1 1 1" -threshold 4

# Enable drivers, characterised on signoff's own extraction beside the gates
DRIVERS := enbuf_x2

GATE_SOURCES := gen/sumweigh gen/network.tcl gen/schematic.tcl gen/verilog.tcl gen/netlist.sh char/liberty.tcl

# Corners of the specification's limits, one Liberty file each
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBERTY := $(CORNERS:%=build/lib/sumweigh_%.lib)
JOBS ?= $(shell nproc)

.PHONY: all schematics layout extracted liberty verilog views pictures test signoff klayout_lvs check study clean

all: schematics layout liberty verilog

# xschem views and netlists
schematics: $(BUILT:%=build/xschem/%.spice)

verilog: $(GATES:%=build/verilog/%.v) $(DRIVERS:%=build/verilog/%.v)

build/xschem/crtl_core.sch build/xschem/crtl_core.sym &: gen/schematic.tcl gen/crtl_core.tcl
	tclsh gen/schematic.tcl gen/crtl_core.tcl build/xschem

build/xschem/%.spice: build/xschem/%.sch build/xschem/%.sym gen/netlist.sh
	sh gen/netlist.sh $<

# Gate schematics, netlists and Verilog models, then layouts, GDS and LEF.
# The gates read crtl_core's symbol and place its layout.
define gate_rules
build/xschem/$(1).sch build/xschem/$(1).sym build/xschem/$(1).spice &: $(GATE_SOURCES) build/xschem/crtl_core.sym
	gen/sumweigh gate $(1) $$($(1)_PARAMETERS) -views schematic

build/verilog/$(1).v: $(GATE_SOURCES) build/lib/sumweigh_typ_1p20V_25C.lib
	gen/sumweigh gate $(1) $$($(1)_PARAMETERS) -views verilog -liberty build/lib/sumweigh_typ_1p20V_25C.lib

build/gds/$(1).gds build/lef/$(1).lef &: $(GATE_SOURCES) gen/template.tcl $(wildcard gen/layout/*.tcl) \
		gen/layout/run_magic.sh build/gds/crtl_core.gds build/lef/crtl_core.lef
	gen/sumweigh gate $(1) $$($(1)_PARAMETERS) -views layout
endef
$(foreach gate,$(GATES),$(eval $(call gate_rules,$(gate))))

# Magic layout, GDS and LEF
layout: $(BUILT:%=build/gds/%.gds) $(BUILT:%=build/lef/%.lef)

build/gds/crtl_core.gds build/lef/crtl_core.lef &: gen/crtl_core.tcl gen/template.tcl $(wildcard gen/layout/*.tcl) gen/layout/run_magic.sh
	gen/layout/run_magic.sh crtl_core

# Netlists that signoff extracts from the gate layouts, with their parallel
# fingers merged, which signoff and the characteriser simulate, and the
# Liberty that the characteriser measures on them at every corner
extracted: $(GATES:%=build/reduced/%.spice)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract $(GATES:%=-D %_netlist=) signoff/sumweigh.toml $*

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

# Layout pictures of the datasheets, written into doc/images
pictures: $(GATES:%=build/gds/%.gds) gen/layout/picture.py
	mkdir -p doc/images
	for cell in $(GATES); do klayout -zz -r gen/layout/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/images/$$cell.png; done

# Copy the built LEF and xschem views over the committed ones. It is not part
# of all, since the sign-off compares the committed views with the built ones.
views: $(BUILT:%=build/lef/%.lef) $(BUILT:%=build/xschem/%.sch) $(BUILT:%=build/xschem/%.sym) \
		$(GATES:%=build/verilog/%.v) $(LIBERTY) build/doc/crtl_tg_tables.rst \
		$(DRIVERS:%=build/verilog/%.v) build/doc/enbuf_tables.rst
	cp $(BUILT:%=build/lef/%.lef) lef/
	cp $(BUILT:%=build/xschem/%.sch) $(BUILT:%=build/xschem/%.sym) xschem/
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
