# sumweigh library build

SHELL := /bin/bash
BUILT := crtl_core

.PHONY: all schematics layout views test signoff check study clean

all: schematics layout

# xschem views and netlists
schematics: $(BUILT:%=build/xschem/%.spice)

build/xschem/crtl_core.sch build/xschem/crtl_core.sym &: gen/schematic.tcl gen/crtl_core.tcl
	tclsh gen/schematic.tcl gen/crtl_core.tcl build/xschem

build/xschem/%.spice: build/xschem/%.sch build/xschem/%.sym gen/netlist.sh
	sh gen/netlist.sh $<

# Magic layout, GDS and LEF
layout: $(BUILT:%=build/gds/%.gds) $(BUILT:%=build/lef/%.lef)

build/gds/crtl_core.gds build/lef/crtl_core.lef &: gen/crtl_core.tcl gen/template.tcl $(wildcard gen/layout/*.tcl) gen/layout/run_magic.sh
	gen/layout/run_magic.sh crtl_core

# Copy the built LEF and xschem views over the committed ones. It is not part
# of all, since the sign-off compares the committed views with the built ones.
views: $(BUILT:%=build/lef/%.lef) $(BUILT:%=build/xschem/%.sch) $(BUILT:%=build/xschem/%.sym)
	cp $(BUILT:%=build/lef/%.lef) lef/
	cp $(BUILT:%=build/xschem/%.sch) $(BUILT:%=build/xschem/%.sym) xschem/

# unit tests, then the sign-off
test:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/sumweigh.toml

check: all
	@start=$$(date +%s); tclsh tests/run.tcl; status=$$?; \
	echo "stage test: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run signoff/sumweigh.toml || status=1; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# comparator study at schematic level, about 10 minutes on 8 cores
study: schematics
	bench/study/run.sh

clean:
	rm -rf build
