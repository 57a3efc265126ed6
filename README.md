# sumweigh

sumweigh generates charge-recycling threshold logic (CRTL) cells and counter slices for the IHP SG13G2 process at 1.2 V. You give it a threshold function or a counter size, and it writes an xschem schematic, a Magic layout drawn separately from the same parameters, LEF, a Verilog model and Liberty characterised on the extracted netlist.

## Setting up

From a clone, two commands set everything up:

| command | what it does |
|---|---|
| `make` | builds the library: schematics and their netlists, layouts, GDS, LEF, the extracted netlists, Liberty at both corners, the datasheet tables, the unit-capacitor report, the Verilog models and the routed block |
| `make check` | runs the unit tests, the kit's KLayout LVS deck on every cell (`make klayout_lvs`) and then `signoff run signoff/sumweigh.toml`, and prints the time of each stage |

`make` writes every view under build/ and leaves the committed views in xschem/, lef/, lib/ and verilog/ as they are. The sign-off compares the committed views with the built ones, so after you change a cell on purpose, run `make views` to copy the built LEF, schematic, symbol, Liberty and Verilog over the committed copies.

The characteriser, `char/characterise.tcl`, runs ngspice on the netlists that `signoff extract` writes, up to `JOBS` runs at once (the number of cores unless you set it, as in `make JOBS=4`). In the run of `.ci/run` on a clean clone of commit a32f69f it made 512 runs in 686 s on eight cores, and the whole run took 1926 s.

`.ci/run` is what CI runs. It installs the Debian packages the project uses, calls `make` and `make check`, and prints `signoff/pending`.

## Generating a threshold gate

`gen/sumweigh gate` draws a threshold gate from its integer weights and threshold. The gate fires when the weighted sum of its inputs is at least the threshold:

    gen/sumweigh gate crtl_tg_maj3 -weights "1 1 1" -threshold 2

It writes the network, the xschem schematic and netlist, the Magic layout, GDS, LEF and a Verilog model under build/. crtl_core must be built first, which `make` does. With `-liberty "FILE ..."`, one Liberty file a corner, the Verilog model takes its delays, setup, hold and pulse widths from the first file and takes its inputs after E at an instant inside the setup and hold window of every file, as `make` does for the library's gates with the typical corner's file first. The library's own gates and their parameters are listed in the Makefile. doc/crtl_tg.rst is the gates' datasheet.

## Generating a shared input network

`gen/sumweigh share` draws cap_share, the unit capacitors of a counter's shared I1, from the counter's number of inputs:

    gen/sumweigh share cap_share7 -inputs 7

It writes the same views as a gate but the Verilog model, and it refuses any counter but 3, 7 and 15 inputs. `gen/sumweigh units FILE` writes the unit-capacitor report of the counters, which `make` builds as build/doc/unit_capacitors.rst. doc/cap_share.rst is the cells' datasheet.

## Generating a counter slice

`gen/sumweigh counter` draws a counter slice from its number of inputs, by Minnick's scheme on one cap_share for the shared I1:

    gen/sumweigh counter cnt73_s -inputs 7 [-calibration FILE]

It writes the network, the xschem schematic and netlist and the Magic layout under build/, and prints the unit, the number of MIMs and the predicted margin at the slow corner. It needs the views of crtl_core_slice, cap_share7 and enbuf_x2 and says which `make` target builds one that is missing. It refuses any counter but 3, 7 and 15 inputs, and a network whose predicted margin is below 12 mV (design review case R6). Only the counter of 7 inputs is drawn in this release.

The first layer's gates bend the curve of V(I1) against the count, so `make` draws each counter twice. It draws the nominal network into build/calibration, extracts it, and runs `bench/calibrate.tcl` on that netlist at the typical corner, one ngspice run for each count. The calibration file, build/net/cnt73_s.calibration.tcl, gives each plate of every I2 the capacitance that puts its threshold at the midpoint of the measured curve, read at its layer's latch enable. `make` then draws cnt73_s from it into build. `gen/sumweigh units FILE -calibration CAL` adds the calibration to the unit-capacitor report, doc/unit_capacitors.rst. To redraw a counter without measuring its calibration again, as the faults' builds do, run `make -o build/net/cnt73_s.calibration.tcl build/gds/cnt73_s.gds`.

The counter benches run cnt73_s with E high for 8 ns and low for 6 ns at both corners, and read its outputs 0.1 ns before E falls (bench/counter.tcl). A shorter E-high window can fail at the slow corner, where the outputs are not yet valid when E falls. The least E-high and E-low widths are not characterised yet (review:pulse_width_pattern).

## Row cells

A row cell, such as the enable driver enbuf_x2, is one 3.78 um row tall and is placed by the router among the kit's cells. It is drawn from its network in gen/NAME.tcl by the same placer and router as the blocks, through gen/layout/row.tcl. Unlike a block, it keeps every signal wire inside its outline, stands its Metal2 pins inside the row where the router reaches them from Metal3, draws the kit's pSD band over its PMOS half, and has a LEF of CLASS CORE on CoreSite. To add one, write gen/NAME.tcl, add NAME to ROWS in the Makefile, and give it a [[cell]] entry with `row = true` and its ports in signoff/sumweigh.toml. A network file whose outputs also drive gates inside the cell names them in its `outputs` list, as gen/enbuf_x2.tcl does for E and EB. doc/enbuf.rst is the enable driver's datasheet.

## The routed block

sumweigh_block is a small block placed and routed by OpenROAD-flow-scripts on the kit's ihp-sg13g2 platform. It places the library's row cells beside sg13g2_stdcell registers and gates, and signoff's routed check runs the kit's DRC and LVS on its GDS and compares its copy of each row cell with the cell as drawn. It is the first step towards the block of use case 5, whose counter slice will sit in it as a macro.

The enable register drives enbuf_x2. E gates the four partial products of the registered operands, and EB is registered again.

| port | direction | function |
|---|---|---|
| clk | input | clock, 5 ns period |
| enable | input | registered, then buffered by enbuf_x2 into E and EB |
| a[3:0], b[3:0] | input | operands, registered |
| product[3:0] | output | registered a & b while E is high, else 0 |
| enable_complement | output | EB, registered |

The block's files are in flow/:

| file | contents |
|---|---|
| config.mk | the flow's configuration |
| sumweigh_block.v | the block's Verilog |
| sumweigh_block.sdc | its clock and port delays |
| cells.tcl | the count of the project's cells in the routed netlist |

`make block`, which `make` runs after the cell views, empties build/flow and runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` with `NUM_CORES` set to `JOBS`. The flow reads the row cells' LEF and GDS from build/lef and build/gds and their Liberty from lib/, and writes 6_final.odb and 6_final.gds in build/flow/results/ihp-sg13g2/sumweigh_block/base, which the [routed] entry of signoff/sumweigh.toml names. The block is built again from the start whenever a row cell's LEF or GDS, the Liberty or a file of flow/ changes. Then flow/cells.tcl checks that each cell of the project stands in the routed netlist as often as the Verilog instantiates it, so that synthesis and the resizer have added or removed none.

In the same run of `.ci/run`, `make block` took about 90 s on eight cores, and signoff's routed check took 372 s of the sign-off.

A few settings of flow/config.mk differ from the platform's defaults:

| setting | value | reason |
|---|---|---|
| DONT_USE_CELLS | every cell of the project's Liberty | synthesis and the resizer place only kit cells of their own |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2 | the kit's decap cells break its rule M1.b |
| CORE_AREA | 100.32 um by 102.06 um, 20.16 um and 22.68 um inside the die | the platform's power ring needs a core of at least 100 um, 20 um inside the die |
| CORNERS | typ and slow | the flow times the block at the specification's two corners, with both Liberty files of lib/ |
| OR_SEED | 7 | the detailed router's seed, fixed so that the layout repeats |

signoff judges the block's GDS and database. The flow's own `make lvs` is not used, and the block's timing, antennas and metal density are not signed off.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, originality, models and the specification's rows |
| Magic 8.3 and Netgen | layout, extraction and LVS, with the kit's rc files |
| xschem | schematics and their netlists, with the kit's xschemrc |
| ngspice 45 | benches and characterisation, with the kit's models |
| KLayout | the kit's DRC deck, run by `signoff`, and the kit's LVS deck, run by `lvs/klayout_lvs.sh` |
| tclsh 8.6 with tcllib | the generator, the benches and the tests |
| Yosys | reading the generated Verilog models in the tests |
| Icarus Verilog 13 | running the Verilog models against the extracted gates in the model window benches |
| OpenROAD-flow-scripts with OpenROAD and Yosys | the routed block, with `FLOW_HOME` set to its flow folder |

The process kit is ihp-sg13g2 under `$PDK_ROOT`.

## Sign-off

`signoff run signoff/sumweigh.toml` judges every view. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, one row per open item with its reason, and the library is not signed off then. The specification's limits are locked in `signoff/sumweigh.limits.toml`, a copy of the shared lock that `signoff run` compares.

## Layout of the repository

| folder | contents |
|---|---|
| gen/ | the generator: networks, template, schematic writer, Verilog writer, Magic layout scripts |
| lvs/ | the KLayout LVS run of the kit's deck |
| bench/ | ngspice benches and their Tcl drivers |
| char/ | the characteriser and the Liberty writer |
| flow/ | the routed block |
| signoff/ | sumweigh.toml, the locked limits and pending |
| xschem/, lef/, lib/, verilog/ | committed views |
| doc/ | datasheets, studies and the design review table |
| tests/ | unit tests, tests/cases (written here), tests/fixtures (from elsewhere), tests/faults (patches) |

Run the unit tests alone with `make test`. `make study` repeats the comparator study of doc/crtl_core.rst at schematic level, and `make pictures` redraws the layout pictures of the datasheets from the GDS.
