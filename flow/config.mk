# sumweigh routed block

export DESIGN_NAME = sumweigh_block
export PLATFORM = ihp-sg13g2

BLOCK_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_HOME := $(abspath $(BLOCK_HOME)/..)

export VERILOG_FILES = $(BLOCK_HOME)/sumweigh_block.v
export SDC_FILE = $(BLOCK_HOME)/sumweigh_block.sdc

# Row cells of the project, with LEF and GDS as built and Liberty as committed
ROW_CELLS = enbuf_x2
export ADDITIONAL_LEFS = $(ROW_CELLS:%=$(PROJECT_HOME)/build/lef/%.lef)
export ADDITIONAL_GDS = $(ROW_CELLS:%=$(PROJECT_HOME)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_HOME)/lib/sumweigh_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_HOME)/lib/sumweigh_slow_1p08V_125C.lib

# Timing at the specification's two corners
export CORNERS = typ slow

# Keep synthesis and the resizer off every cell of the project's Liberty.
# The Verilog places the row cells by name, and those instances stay.
export DONT_USE_CELLS := $(shell sed -n 's/^ *cell *( *"\{0,1\}\([A-Za-z0-9_]*\)"\{0,1\} *).*/\1/p' $(ADDITIONAL_TYP_LIBS))

# Fill cells alone, since the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The power ring needs a core of at least 100 um, 20 um inside the die. The
# core's corners lie on the 0.48 um sites and the 3.78 um rows.
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.35

export OR_SEED = 7
