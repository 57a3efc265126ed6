Enable driver enbuf_x2
======================

enbuf_x2 drives the enable of one layer of threshold gates. Its output E
follows its input A, and its output EB is the complement of A. It is an
ordinary row cell on the kit's CoreSite, so you place it in a standard-cell
row beside the gates it drives.

In a counter slice the second layer is held back by an enable driver. E1 and
EB1 drive the first layer, and E2 and EB2 come from the driver, whose delay
from A to E covers the first layer's slowest decision and the settling of the
second layer's I2 nodes. Where no fixed delay covers both corners with room,
A takes the first layer's completion instead, and the driver's delay then
covers only the settling of the I2 nodes (sumweigh architecture, section
Counters). The second layer's R, INT, SE and equalize follow E2 and EB2.
enbuf_x2 is sized for the second layer of a (7,3) counter, whose E2 reaches
three gates: S1, S0 and the delay gate crtl_dly.

.. figure:: images/enbuf_x2.png
   :width: 60%

   enbuf_x2 as drawn, made from its GDS with ``klayout -zz`` by
   ``make pictures``.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - A
     - input
     - the enable to be driven
   * - E
     - output
     - A, driven for the E pins of a layer of gates
   * - EB
     - output
     - the complement of A
   * - VDD, VSS
     - inout
     - supplies, on the Metal1 rails

Operation
---------

Two inverters in series drive E, and a third, driven by E itself, drives
EB: A drives the node AN, AN drives E, and E drives EB. EB therefore moves
only after E has crossed, on both edges and whatever either output's load. A
counter's reset opens when EB falls and its tails start with E, so the reset
never opens first. The network is ``gen/enbuf_x2.tcl``.

.. list-table::
   :header-rows: 1

   * - stage
     - input, output
     - PMOS width
     - NMOS width
   * - input
     - A, AN
     - 3 um
     - 1.5 um
   * - E driver
     - AN, E
     - 8 um
     - 4 um
   * - EB driver
     - E, EB
     - 8 um
     - 4 um

Every device has the kit's least length, 0.13 um. Since E drives EB's
driver, the delay from A to EB grows with the load on E as well as with that
on EB. The Liberty tables are measured with the same load on both outputs.

Design load
-----------

The design load is 0.2 pF on each output. The E pins of the library's gates
take 63.7 fF (crtl_tg_maj3) and 67.6 fF (crtl_tg_and4) in the typical
Liberty, so three of them come to 191 to 203 fF before their wiring, which
the design load rounds to 0.2 pF. The gates accept at most 0.3 ns of
transition on E, their ``max_transition``, and the driver meets it at the
design load at both corners. Its largest load at the slow corner, in the
tables below, leaves room for the wiring.

The Liberty tables hold 0.2 pF as a grid point, and the Verilog model and the
tables below take their figures there, with a 0.1 ns transition on A.

Timing and power
----------------

The Liberty files ``lib/sumweigh_typ_1p20V_25C.lib`` and
``lib/sumweigh_slow_1p08V_125C.lib`` describe enbuf_x2 as a combinational
cell. They hold:

.. list-table::
   :header-rows: 1

   * - group
     - contents
   * - A to E, A to EB
     - delay and transition tables over A's transition (0.02, 0.1, 0.2 and
       0.3 ns, 20% to 80%) and the load on the output (5, 20, 50, 100, 200,
       300 and 400 fF), E positive unate and EB negative unate
   * - A
     - capacitance, rise and fall, and ``max_transition`` of 0.3 ns
   * - E, EB
     - ``max_capacitance``, and the internal energy of each edge of A
   * - the cell
     - leakage power with A low and with A high

The tables below are written by ``char/datasheet.tcl`` from the committed
Liberty files. Delays run from 50% of A to 50% of the output, and
transitions from 20% to 80% of VDD. ``make`` rebuilds both the Liberty files
and these tables, and signoff's rebuilt check compares them with the
committed copies.

.. include:: enbuf_tables.rst

The figures come from ``tclsh char/characterise.tcl -jobs 8 -out build/lib
crtl_tg_maj3 crtl_tg_and4 enbuf_x2``, the characteriser run of ``.ci/run``
on a clean clone at commit a32f69f, which made 512 ngspice runs for the
gates and the driver in 686 s and wrote the committed Liberty files byte for
byte.

An output's largest load, its ``max_capacitance``, is the load at which the
slower of its rise and fall transitions reaches the gates' 0.3 ns limit at
the slowest edge on A, found by straight lines between the loads of the
grid, or the grid's last load, 400 fF, if no transition reaches the limit
within the grid. Keep each output's load at or below it. For more load, use
one of the stronger drivers, enbuf_x4 and enbuf_x8, when they are built.

Each edge of A switches both outputs, so Liberty gives half of the internal
energy of each edge of A to E and half to EB. The energy in the table is the
sum of the four, that of a whole rise and fall of A beyond the charge of the
loads.

The Verilog model ``verilog/enbuf_x2.v``, written by ``gen/driver.tcl``, is
a buffer to E and an inverter to EB, with the typical corner's delays at the
design load and 0.1 ns on A in its specify block.

Characterisation
----------------

``char/characterise.tcl`` measures enbuf_x2 beside the gates, in the same
runs of ``make``, on the netlist that ``signoff extract`` writes from its
layout, ``build/extracted/enbuf_x2.spice``, which is the netlist that
signoff's own checks simulate. It runs each figure at both corners of the
specification's limits, each ngspice run in its own folder under
``build/char`` with one thread.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - delay and transition tables
     - one run for each grid point, with the point's load on both E and EB;
       A rises 1 ns after the operating point and falls 4 ns later, as a
       straight ramp
   * - capacitance
     - the charge that A's source delivers over each of its edges, over the
       swing, at 0.05 ns and 5 fF
   * - energy
     - the supply's energy from the start of each edge of A to 0.5 ns
       before the next, less the leakage over that time and the charge of
       the load of the output that rises, at 0.05 ns and 5 fF
   * - leakage
     - the power from VDD and from A at the operating point of each state

Each run reads E and EB before each edge of A and at its end, and a run in
which E is not A or EB is not its complement, or whose measure is missing or
not a number, stops the characteriser without a Liberty file. So does an
output whose transition at the design load exceeds 0.3 ns.

Checks
------

signoff's logic, liberty and arcs checks judge enbuf_x2 with the gates, and
its enable order bench, ``bench/enbuf_order.tcl``, checks on the extracted
netlist that EB crosses after E on both edges of A with E and EB loaded from
5 fF to 300 fF (project row enbuf_x2_order, at least 0 ps). In the
``signoff run signoff/sumweigh.toml`` of a full ``make JOBS=6`` build at
commit 23aee25, all 47 items of enbuf_x2 in logic, liberty and arcs passed at
both corners, and EB followed E by 25.4 ps (typical) and 42.6 ps (slow) at
the least, with 20 fF on E and 5 fF on EB as A falls.

signoff's arcs check simulates a grid point of each table again, so the
figures that it does not simulate, the points between the grid's and
``max_capacitance``, have a second simulation of their own,
``tests/test_driver_sim.tcl``. It writes its own deck for the extracted
netlist and compares the committed Liberty at both corners with it: every
delay and transition at the design point within 1%, at every point halfway
between grid points up to ``max_capacitance`` within 5% or 2 ps, and the
slower transition of each output at its ``max_capacitance`` and 0.3 ns on A
within 3% of 0.3 ns. The same test checks that the design point would catch
E's rise and fall tables swapped and EB's tables doubled.

On the Liberty and netlist of the tables above the test passed all 43 of its
cases. At the design point every delay and transition lay within 0.3% of
ngspice. Halfway between grid points the farthest figure used 0.64 of its
allowance, E's rise transition at 0.25 ns on A and 35 fF at the typical
corner, 48.79 ps in the table against 50.39 ps in ngspice. At the slow corner
the slower transition of E at its ``max_capacitance`` of 277 fF was 299.7 ps,
and that of EB at 266.6 fF was 299.4 ps. At the typical corner no transition
reaches 0.3 ns within the grid, and at 400 fF the slower transition of EB
was 268.9 ps.
