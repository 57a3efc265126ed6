Threshold gates
===============

A threshold gate of sumweigh fires when the weighted sum of its inputs is at
least its threshold. You give the generator the integer weights and the
threshold, and it draws the gate around the comparator crtl_core, with one
capacitor network for the positive weights and one for the negative weights
and the threshold. The library holds two gates drawn this way.

.. list-table::
   :header-rows: 1

   * - cell
     - weights
     - threshold
     - function
   * - crtl_tg_maj3
     - 1 1 1
     - 2
     - majority of A0, A1 and A2
   * - crtl_tg_and4
     - 1 1 1 1
     - 4
     - AND of A0 to A3

This page is the gates' datasheet. It gives their pins, their timing and
power from the Liberty files, how you generate a gate, how it works, how it
is drawn, and the decision margins measured on the extracted netlist.

.. figure:: images/crtl_tg_maj3.png
   :width: 60%

   crtl_tg_maj3 as drawn, 48.96 by 60.48 um, made from its GDS with
   ``klayout -zz`` by ``make pictures``. The MIM units are the hatched squares
   over the middle of the cell.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - A0 ... A(n-1)
     - input
     - data, sampled after the rising edge of E
   * - E
     - input
     - enable, high to evaluate
   * - Y
     - output
     - the function, held from one evaluation until the next decision
   * - YB
     - output
     - the complement of Y
   * - VDD, VSS
     - inout
     - supplies, on the Metal1 rails

Seen from outside, the gate is a positive-edge flip-flop clocked by E whose
next state is the threshold function. Y and YB are unknown until the first
evaluation after power-up.

Timing and power
----------------

The Liberty files ``lib/sumweigh_typ_1p20V_25C.lib`` and
``lib/sumweigh_slow_1p08V_125C.lib`` describe each gate as an ``ff`` group
clocked on E whose next state is the function, with Y as IQ and YB as IQN.
They hold:

.. list-table::
   :header-rows: 1

   * - group
     - contents
   * - E to Y, E to YB
     - rising_edge delay and transition tables over E's transition (0.02,
       0.1 and 0.3 ns, 20% to 80%) and the output load (1, 10 and 40 fF)
   * - each input
     - setup_rising and hold_rising to E, for a rising and a falling input
   * - E
     - min_pulse_width, high and low
   * - every pin
     - capacitance, rise and fall
   * - E and each input
     - internal energy of a rise and a fall, the inputs with E high and with
       E low
   * - the cell
     - leakage power of every state of the inputs, E and Y

The tables below are written by ``char/datasheet.tcl`` from the committed
Liberty files. ``make`` rebuilds both the Liberty files and these tables, and
signoff's rebuilt check compares them with the committed copies, so the
tables always hold the figures of the characteriser run of the same commit.
Delays are from 50% of E to 50% of the output. In the run of ``.ci/run`` on
commit 054a688, signoff's arcs check simulated every kind of figure of both
gates again at both corners, and all of them agreed within its tolerances.

.. include:: crtl_tg_tables.rst

A negative setup time means that an input may still change after E rises.
The gate takes its inputs shortly after the rise of E, once crtl_core's reset
switches have opened and the plates have settled. A change soon after that
no longer changes Y, but it still moves the plates while crtl_core
integrates and slows the decision, so the hold time runs longer than the
instant of sampling. Setup, hold and the pulse widths are the least times at
which Y takes its value with a single transition no more than 1% later than
with the input far from E, the definition by which signoff's arcs check
simulates them again. Hold each input from the setup time before E to the
hold time after it.

Keep E's transition at or below 0.3 ns, the end of the Liberty grid and its
``max_transition``. With slower edges the integration starts before the
plates have settled and the comparator loses pre-gain (design review row
G5).

The supply power is static power, and it is large. crtl_core's bias draws
current through the whole cycle, and more in equalize than in evaluation
(design review row V6). The energies in Liberty are what an edge adds to it.
With E high the supply power depends on the inputs. crtl_core's tail
follows the common mode of the charges that the evaluation leaves on I1 and
I2, so the gate draws less the more inputs are high. The static power
benches, ``bench/static_power.tcl``, run one evaluation of every vector on
the extracted gate at both corners and compare the supply 15 to 20 ns after
E rises with the Liberty's state. The spec rows static_power_maj3 and
static_power_and4 hold them within 5%.

The Verilog models in ``verilog/`` take their timing from the typical
corner's Liberty file: E to Y and YB at the middle of the grid, one
``$setuphold`` an input with the larger setup and hold of its two edges, and
``$width`` for E high and E low.

A model takes its inputs some time after the rise of E, as the gate does.
The instant lies halfway between the latest time after E at which a setup of
either corner lets an input change and the earliest at which a hold lets it
change again, and the comment above the model's ``always`` block gives it.
The model thus takes every change after E that a setup time of either corner
allows, and none that comes after a hold time. The wait is written into the
model's own ``always`` block, because Icarus Verilog runs no timing checks
and so cannot delay the inputs by a negative setup. For the same reason a
change between the two limits, which is a violation, is not flagged in
Icarus.

The model window benches, ``bench/model_window.tcl``, check this at both
corners. For every input and edge they change the input once at half its
negative setup time after E and once at one and a half times its hold time,
run the extracted gate in ngspice and the model in Icarus Verilog with the
same edges, and compare Y and YB at the end of each evaluation. The spec rows
model_window_maj3 and model_window_and4 allow no difference.

Generating a gate
-----------------

Run the generator from the project root, after ``make`` has built crtl_core::

    gen/sumweigh gate crtl_tg_maj3 -weights "1 1 1" -threshold 2

.. list-table::
   :header-rows: 1

   * - option
     - meaning
   * - ``-weights``
     - the integer weight of each input, A0 first
   * - ``-threshold``
     - the integer threshold
   * - ``-out``
     - the folder that receives the views, build unless you give one
   * - ``-views``
     - any of ``schematic``, ``layout`` and ``verilog``, all three unless you
       give a list
   * - ``-liberty``
     - Liberty files of the cell, one a corner. The Verilog model takes its
       delays, setup, hold and pulse widths from the first and its instant of
       sampling from all of them. Without them it has no timing and takes its
       inputs at the rise of E.

.. list-table::
   :header-rows: 1

   * - view
     - file
   * - network
     - ``build/net/NAME.tcl``, read by the layout script and the margin bench
   * - schematic, symbol and netlist
     - ``build/xschem/NAME.sch``, ``.sym`` and ``.spice``, netlisted by xschem
       with the kit's xschemrc
   * - layout
     - ``build/mag/NAME.mag`` and ``build/gds/NAME.gds``, drawn in Magic
   * - LEF
     - ``build/lef/NAME.lef``
   * - Verilog model
     - ``build/verilog/NAME.v``

The generator refuses a gate it cannot draw and writes nothing then. Each
message starts with the name of the parameter at fault.

.. list-table::
   :header-rows: 1

   * - refused
     - parameter
   * - a constant function, with the threshold above the sum of the positive
       weights or at or below minus the sum of the negative ones
     - threshold
   * - a weight of zero, or a weight that is not a decimal integer
     - weights
   * - a threshold that is not a decimal integer
     - threshold
   * - no weights, or more than 31 inputs
     - weights
   * - a cell name that is not lower-case letters, digits and underscores
     - name

The library's gates are listed with their parameters in the Makefile, and
``make views`` copies their LEF, schematic, symbol and Verilog model into the
committed folders.

Network
-------

Every weight is a MIM capacitor between a plate and a floating node. The
positive weights go on I1 and the magnitudes of the negative weights on I2,
one unit capacitor for each unit of weight. The threshold T is drawn on the
line ONE: T - 1/2 units on I2 for T of 1 or more, and 1/2 - T units on I1
otherwise. The half unit is a MIM of half the unit's capacitance. The node
with fewer units gets MIM to VSS until both carry the same total, so that I1
and I2 move together across the cap corners.

The unit is sized by the architecture's rule, so that the largest sum of M
units on a node would reach 0.5 V at the slow corner's 1.08 V:

    Cu = 0.5 C_load / ((1.08 - 0.5) M)

C_load is 56 fF. crtl_core's I1 showed 52 fF on the extracted netlist at the
slow corner, read from V(I1) at the rise of INT with 20 fF between I1 and a
plate stepped to VDD, and the gate's riser and top plate add about 4 fF. The
architecture's estimate of about 7 fF for maj3 assumed a 2 um2 pair; the
second revision's pair is 8 um2 a side. Each side is solved with the kit's
cap_cmim model, 1.5 fF/um2 and 0.04 fF/um of edge, so the half unit holds half
the unit's capacitance edge included.

A gate of many units would need a unit whose half unit is below the kit's
smallest MIM with a Vmim contact (1.54 um a side). The generator then takes
that smallest unit, 7.6 fF, and adds the same MIM to VSS on both nodes until
the largest sum is back at 0.5 V.

.. list-table::
   :header-rows: 1

   * - cell
     - on I1
     - on I2
     - unit
     - unit side
     - half side
   * - crtl_tg_maj3
     - A0, A1, A2, one unit each
     - ONE 1.5, VSS 1.5
     - 16.12 fF
     - 3.225 um
     - 2.265 um
   * - crtl_tg_and4
     - A0 to A3, one unit each
     - ONE 3.5, VSS 0.5
     - 12.08 fF
     - 2.785 um
     - 1.955 um

Operation
---------

Each plate is driven by NOR(NA, NE), where NA is the inverted input and NE a
local complement of E, so a plate is its input ANDed with E. ONE is the same
gate with its data input tied to VSS, so ONE and the inputs rise and fall
together. The drivers are sized by their plate load. Balance capacitors keep
their bottom plate on VSS.

1. While E is low, crtl_core holds I1 and I2 at VSS through its reset
   switches, every plate is at VSS and the output latch holds Y.
2. E rises. The reset R falls one stage later, and the plates follow E two
   stages later, so the floating-node reset switch opens before the bottom
   plates move, for E edges of up to 400 ps. The switch closes again during
   equalize.
3. The plates of the high inputs and ONE rise, and I1 and I2 settle at their
   shares of VDD.
4. crtl_core integrates and decides as described in doc/crtl_core.rst. D or DB
   rises.
5. D sets and DB resets a NOR latch, whose inverters drive Y and YB. The latch
   holds while D and DB return to zero in equalize.

When E falls, R rises while the plates are still falling, so I1 and I2 dip
below VSS and the reset switches pull them back. The review of this drive
path measured dips of 14 to 36 mV, gone to within 1 mV after 0.7 to 0.8 ns at
the typical corner and 1.2 to 1.4 ns at the slow corner. The next evaluation
was still correct after 0.4 ns of E low at the typical corner and 0.75 ns at
the slow corner, where crtl_core's equalize, not the plates, set the limit.

The inputs are sampled shortly after E rises. In the same review a change up
to 100 ps after E (200 ps at the slow corner) was taken, and one from 300 ps
(400 ps) on was not. With slower edges on E the integration starts before
the plates have settled and the comparator loses pre-gain, up to half of it
with a 2 ns edge. The Liberty files give the setup and hold times and bound
E's transition, as section Timing and power describes.

Layout
------

The gate is a block on the slice template, as wide as crtl_core, 48.96 um,
and 16 rows tall, 60.48 um, for both gates. From the bottom up:

.. list-table::
   :header-rows: 1

   * - rows
     - contents
   * - 1
     - latch band: the output latch and its inverters, with Y and YB on the
       bottom edge
   * - 1
     - channel A: D and DB down to the latch, and I1 and I2 up to TopMetal1
   * - 10
     - crtl_core as drawn for its own cell
   * - 2
     - channel B: E down to crtl_core, and each plate up to Metal5
   * - 2
     - drive band: the input inverters, the plate drivers and NE, with the
       inputs and E on the top edge

The bands are placed and routed by the slice placer in the fewest rows that
fit the core's width. The MIM units lie over the upper five rows of
crtl_core, which hold its delay chain and replica, and stay off the
differential half below them. Each node's units form one row, I1 right of
the centre line and I2 left of it. Units of one plate share a Metal5 bottom
plate, and the TopMetal1 top plate of a node covers all its units and comes
up from channel A on a riser above the core's pin. The balance plates meet
the VSS rail on the core's top edge.

The LEF abstract obstructs every layer but the pins, the MIM array on Metal5,
TopVia1 and TopMetal1 included. The gate layout draws one row of MIMs a node,
which holds about six units of the smallest size, so a larger network stops
the layout script with a message until the array is drawn in several rows.

Characterisation
----------------

``char/characterise.tcl`` measures the gates on the netlists that
``signoff extract`` writes, with the parallel fingers of each transistor
merged into one device by ``char/reduce.tcl``, at the two corners of the
specification's limits. signoff's own checks simulate the same netlists. Magic
writes every finger as a device of its own, and the merged netlist runs about
three times faster. In one grid run of crtl_tg_maj3 at the typical corner the
delays and transitions of both netlists agreed within 1%. ``make``
runs it for every gate of the Makefile. Each ngspice run has its own folder
under ``build/char`` and one thread, and ``JOBS`` runs go at once. An
evaluation holds E high for 2.5 ns and low for 1.6 ns, and a new vector
arrives halfway through E's low time with a 50 ps transition. Y and YB count
as a 1 above 90% of VDD and a 0 below 10%. A run whose measure is missing or
not a number, whose first evaluation is wrong, or whose log holds an ngspice
error stops the characteriser without a Liberty file.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - slowest side state
     - every vector after a vector of the other outcome, at 0.05 ns on E and
       10 fF; each output edge takes the vector of its largest delay
   * - delay and transition tables
     - one run for each grid point, applying the slowest vectors in turn
   * - setup and hold
     - bisection in 8 steps, between 0.7 and -1.2 ns for setup and 1.2 and
       -0.7 ns for hold, after both ends were run; an input's change must
       give the outcome of the vector it sets (setup) or leaves (hold), with
       one crossing of Y no more than 1% later than at the passing end. The
       input with the most wire capacitance on its pin, inverter and plate
       nets stands for each group of equal weights, and its figures are
       written for every input of the group.
   * - least E-high width
     - the largest of one bisection in 8 steps for each input count, judged
       as setup and hold are; the count's vector with E high for the width,
       once after all ones or all zeros of the other outcome and once after
       those of the same outcome (design review case R4)
   * - least E-low width
     - bisection in 8 steps, judged as setup and hold are; all ones, E low
       for the width, all zeros, E low for the width, all ones
   * - capacitance
     - the charge that the source delivers over its edge, over the swing;
       the inputs with E low
   * - energy
     - for an input, the supply's charge over 1 ns (E high, after the
       decision) or 0.4 ns (E low) after its edge less that of the same run
       with no edge, times VDD; for E, the supply's energy over the
       evaluation or the equalize that follows, with no change of Y, less
       the static current at the end of it
   * - leakage
     - the supply current 4.5 to 5 ns after the operating point, or with E
       high 9.5 to 10 ns after the rise of E. With E low the output latch is
       held at the state. With E high the run starts at rest with the inputs applied and
       the latch at the other level, so that the evaluation writes the state

Decision margins
----------------

The margin bench, ``bench/margin.tcl``, applies every input vector to the
extracted gate, one evaluation each, and reads V(I1) - V(I2) at the rise of
the comparator's SE. It signs the difference so that positive is correct and
reports the least over all vectors and over each input count. The
specification asks for at least 12 mV at both corners. The figures below come
from a ``signoff run`` of the commit that sized crtl_core's output inverters
for the gate's output latch, on its branch before the merge, with signoff's typical
corner (1.2 V, 25 C, cap_typ) and slow corner (1.08 V, 125 C, cap_wcs).

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - least margin
     - least by input count, 0 first
     - V(I1) at SE, all inputs high
     - wrong outputs
   * - crtl_tg_maj3
     - typical
     - 61.4 mV
     - 188.7, 61.4, 65.2, 221.7 mV
     - 601 mV
     - 0
   * - crtl_tg_maj3
     - slow
     - 64.0 mV
     - 196.7, 64.0, 67.7, 228.0 mV
     - 576 mV
     - 0
   * - crtl_tg_and4
     - typical
     - 50.9 mV
     - 391.5, 269.1, 153.3, 50.9, 57.0 mV
     - 634 mV
     - 0
   * - crtl_tg_and4
     - slow
     - 52.4 mV
     - 396.2, 277.5, 159.8, 52.4, 58.2 mV
     - 601 mV
     - 0

In the same run crtl_core's input-referred offset had a sigma of 2.29 mV and
a mean of -0.49 mV over signoff's 30 mismatch samples at the typical corner,
within the specification's 2.5 mV. A margin of 50 mV is 22 sigma of that
offset.

The margins sit well below half a unit step by the charge equation, 93 mV
for maj3 and 69 mV for and4 at the typical corner, because each evaluation's own events move the
floating nodes. The pair carries the rise of one node to the other through its
common source, so with every input low V(I1) already stands at 93 mV at SE,
and crtl_core's kick of about 0.18 unit (see doc/crtl_core.rst) narrows the
difference before SE. The largest sums also reach about 0.6 V instead of the
0.5 V that the unit is sized for, which leaves the pair less headroom than the
rule intends.

Hand check
~~~~~~~~~~

The charge equation of the architecture gives each unit's step of V(I1) as
VDD Cu / C_tot. For crtl_tg_maj3 at the typical corner, C_tot is three units
of 16.12 fF on I1 plus 56 fF of load, 104.35 fF, and the step is
1.2 V x 16.12 / 104.35 = 185.3 mV. In the run of ``.ci/run`` on commit
028863f the extracted gate stepped from 76.9 mV with every input low to
599.0 mV with every input high, 174.0 mV a unit, 6% less, which puts the real
load near 63 fF. ``tests/test_margin.tcl`` repeats this check on the
committed log of that run. The same check on V(I1) alone, on the
schematic netlist, misses by 19%, because it leaves out the 77 mV that the
pair adds and the schematic has less wiring, and it stays in the suite as a
listed miss.

Power-up
--------

The power-up bench, ``bench/powerup.tcl``, checks that the first evaluation
after power-up is right whatever state the sense nodes come up in. For each
input vector it starts SN and TN at each of the four pairs of rails, with the
output latch set against the expected result, and rises E after 1 ns of E
low. It then repeats the vectors of one and two high inputs after 1 us of E
low. Y and YB must show the majority with a single clean value, read before
E falls and again 1 ns after. The specification's row powerup_maj3 allows no
wrong evaluation at either corner. crtl_core's equalize pulls SN and TN to
VSS within the first nanosecond of E low, so no evaluation starts from a
rail.

Unit count
----------

You can count crtl_tg_and4's units by hand from the architecture's gate
rules. I1 carries one unit for each of the 4 inputs, in 4 whole capacitors.
I2 carries T - 1/2 = 3.5 units of ONE, drawn as 3 whole capacitors and a half,
and the generator adds a half unit to VSS so that I2 also holds 4 units.
Neither node needs ground units at this unit size, so the gate holds 8 units
in 9 capacitors. The hand-count section of ``tests/test_network.tcl`` checks
that the generator's network agrees in its total, in each node's units and
capacitors, and in the units on each bottom-plate net.

What is not done yet
--------------------

The margin and powerup benches and the characteriser run nominal devices only, at
the typical and slow corners, and not at cap_bcs. The Liberty constraints are
scalars at a 50 ps transition on E and on the input. The gates inherit the
comparator's open rows, core_offset, core_pregain, core_kick and
core_kick_balance, which ``signoff/pending`` lists with their measured
values.
