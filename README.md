# sumweigh

sumweigh generates charge-recycling threshold logic (CRTL) cells and counter slices for the IHP SG13G2 process at 1.2 V. You give it a threshold function or a counter size, and it writes an xschem schematic, a Magic layout drawn separately from the same parameters, LEF, a Verilog model and Liberty characterised on the extracted netlist.

## Setting up

From a clone, two commands set everything up:

| command | what it does |
|---|---|
| `make` | builds the library: schematics and their netlists, layouts, GDS, LEF, the extracted netlists, Liberty at both corners, the datasheet tables and the Verilog models |
| `make check` | runs the unit tests, the kit's KLayout LVS deck on every cell (`make klayout_lvs`) and then `signoff run signoff/sumweigh.toml`, and prints the time of each stage |

`make` writes every view under build/ and leaves the committed views in xschem/, lef/, lib/ and verilog/ as they are. The sign-off compares the committed views with the built ones, so after you change a cell on purpose, run `make views` to copy the built LEF, schematic, symbol, Liberty and Verilog over the committed copies.

The characteriser, `char/characterise.tcl`, runs ngspice on the netlists that `signoff extract` writes, up to `JOBS` runs at once (the number of cores unless you set it, as in `make JOBS=4`). In the run of `.ci/run` on commit 054a688 it made 452 runs in 705 s on eight cores, and the whole run took 1938 s.

`.ci/run` is what CI runs. It installs the Debian packages the project uses, calls `make` and `make check`, and prints `signoff/pending`.

## Generating a threshold gate

`gen/sumweigh gate` draws a threshold gate from its integer weights and threshold. The gate fires when the weighted sum of its inputs is at least the threshold:

    gen/sumweigh gate crtl_tg_maj3 -weights "1 1 1" -threshold 2

It writes the network, the xschem schematic and netlist, the Magic layout, GDS, LEF and a Verilog model under build/. crtl_core must be built first, which `make` does. With `-liberty FILE`, the Verilog model takes its delays, setup, hold and pulse widths from that Liberty file, as `make` does for the library's gates with the typical corner's file. The library's own gates and their parameters are listed in the Makefile. doc/crtl_tg.rst is the gates' datasheet.

## Generating a shared input network

`gen/sumweigh share` draws cap_share, the unit capacitors of a counter's shared I1, from the counter's number of inputs:

    gen/sumweigh share cap_share7 -inputs 7

It writes the same views as a gate but the Verilog model, and it refuses any counter but 3, 7 and 15 inputs. `gen/sumweigh units FILE` writes the unit-capacitor report of the counters, which `make` builds as build/doc/unit_capacitors.rst. doc/cap_share.rst is the cells' datasheet.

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
