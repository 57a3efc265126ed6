# sumweigh library build

SHELL := /bin/bash
BUILT := crtl_core

.PHONY: all schematics layout test signoff check study clean

all: schematics layout

# xschem views and netlists
schematics: $(BUILT:%=build/xschem/%.spice)

xschem/crtl_core.sch: gen/schematic.tcl gen/crtl_core.tcl
	tclsh gen/schematic.tcl gen/crtl_core.tcl xschem

build/xschem/%.spice: xschem/%.sch gen/netlist.sh
	sh gen/netlist.sh $<

# Magic layout, GDS and LEF
layout: $(BUILT:%=build/gds/%.gds)

build/gds/crtl_core.gds: gen/crtl_core.tcl gen/template.tcl $(wildcard gen/layout/*.tcl) gen/layout/run_magic.sh
	gen/layout/run_magic.sh crtl_core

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
