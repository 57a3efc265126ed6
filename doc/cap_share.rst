Shared input networks
=====================

cap_share7 and cap_share15 hold the input network that every gate of a shared
counter reads. Each is a row of MIM unit capacitors, one for each input, from
the input's bottom plate A0 ... A(n-1) to one common top plate SUM. SUM is the
counter's I1: the gates of cnt73_s take their I1 from cap_share7 and those of
cnt154_s from cap_share15. The cells hold no transistors and no logic.

.. list-table::
   :header-rows: 1

   * - cell
     - counter
     - inputs
     - gates on SUM
     - size (um)
   * - cap_share7
     - (7,3), cnt73_s
     - 7
     - 5
     - 62.88 by 7.56
   * - cap_share15
     - (15,4), cnt154_s
     - 15
     - 10
     - 108.96 by 7.56

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer and place
     - meaning
   * - A0 ... A(n-1)
     - input
     - Metal2, top edge, one above each unit
     - bottom plate of input i's unit, driven by the counter's plate driver
   * - SUM
     - inout
     - Metal2, bottom edge, right end
     - the shared top plate, the counter's I1
   * - VDD, VSS
     - inout
     - Metal1 rails
     - supplies of the row template, and VSS for the dummy plates

Operation
---------

Use the cell inside a counter, which resets SUM to VSS through its gates'
reset switches while E is low and then raises the plates of the inputs that
are one. With s ones among the inputs, SUM rises by

    V(SUM) = VDD * s * Cu / C_tot

where Cu is one input's coupling to SUM and C_tot is every capacitance on SUM:
the n units, the input of each gate's crtl_core and the wiring. Every input
must couple to SUM alike, since the counter only counts the ones, so the
capshare bench checks that no input's coupling lies more than 3% from the
mean of all of them (specification rows capshare7 and capshare15).

Drive SUM from nothing but the counter's gates. A load that you add on SUM
lowers the swing of every threshold at once.

Unit size
---------

The unit follows the rule of the sumweigh architecture, section Signalling:
the largest sum on I1 must reach 0.5 V at the slow corner's 1.08 V, which
gives Cu = 0.5 C_load / (0.58 M) with M = n units on I1. C_load is the
non-MIM load on SUM, which here is the crtl_core input of every gate of the
counter (52 fF each, as gen/network.tcl takes it from the extracted
crtl_core) and each gate's riser (4 fF). gen/network.tcl then takes the next
MIM square on the 5 nm grid, with the kit's area and edge figures (1.5 fF/um2
and 0.04 fF/um).

.. list-table::
   :header-rows: 1

   * - cell
     - C_load (fF)
     - Cu by the rule (fF)
     - MIM side (um)
     - drawn unit (fF)
   * - cap_share7
     - 280
     - 34.48
     - 4.745
     - 34.53
   * - cap_share15
     - 560
     - 32.18
     - 4.580
     - 32.20

These units are about two and a half times the 12 to 13 fF that the
architecture estimated, because the estimate took a smaller load for the
gates' inputs. The swing, and so the margin in millivolts, follows from the
rule and does not change, but the arrays of the counters grow by the same
factor.

The number of units of each whole counter, with and without the balance of
the I2 nodes, is in doc/unit_capacitors.rst, which ``make`` writes from the
same network code beside the reference paper's counts.

Generating the cells
--------------------

Run the generator from the project root with the counter's number of
inputs::

    gen/sumweigh share cap_share7 -inputs 7

It writes the network (``build/net/cap_share7.tcl``), the schematic, symbol
and netlist (``build/xschem``), and the layout, GDS and LEF (``build/mag``,
``gds`` and ``lef``). ``-views schematic`` or ``-views layout`` writes one of
them, and ``-out`` names another folder than build. ``gen/network.tcl``
derives the whole counter by Minnick's scheme (``network::counter``), and
cap_share takes the shared I1 from it. The generator refuses any counter but
3, 7 and 15 inputs and writes nothing then. The (31,5) counter belongs to the
next release.

Layout
------

The cell is two rows of the slice template, with its rails, tap strips and
NWell drawn as in the other cells. The units lie in one row along the middle
rail, each on its own Metal5 plate at a pitch of whole sites (6.72 um in
cap_share7 and 6.24 um in cap_share15). One TopMetal1 plate covers every MIM
and joins them through Vmim as SUM. A dummy Metal5 plate on VSS closes each
end of the row at the same pitch, so that the first and last units see a
neighbouring plate as the inner ones do. Each input comes down on Metal2 from
the top edge to the middle of its plate and climbs to it under the plate,
at the same place for every unit, so that the plate shields its wire from
SUM. SUM comes down from TopMetal1 to Metal2 beside the right-hand dummy.

The LEF is a block (CLASS BLOCK) whose obstructions cover the whole cell on
every routing layer but the pins, with TopVia1 obstructed over the array as
well. A counter reaches SUM at the bottom edge and the inputs at the top
edge.

Coupling
--------

``bench/capshare.tcl`` runs as signoff's benches capshare7 and capshare15 on
the extracted netlist at both corners. It holds SUM at 0 V with a voltage
source, steps one input at a time from 0 V to VDD with the others at 0 V,
and takes each input's coupling as the charge through SUM's source over the
step divided by VDD. It prints every coupling, their mean and
``max_dev_pct``, the largest deviation from the mean in percent of it.

The figures below are from the ``signoff run`` of ``.ci/run`` on a clean
clone at commit a32f69f.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - coupling of each input (fF)
     - max_dev_pct (%)
   * - cap_share7
     - typ_1p20V_25C
     - 35.17
     - 0.0006
   * - cap_share7
     - slow_1p08V_125C
     - 38.57
     - 0.0004
   * - cap_share15
     - typ_1p20V_25C
     - 32.77
     - 0.0012
   * - cap_share15
     - slow_1p08V_125C
     - 35.93
     - 0.0010

Every input of a cell couples to SUM alike to four significant figures. The
extraction adds 0.64 fF of wiring between each plate and SUM to the MIM,
which ``tests/test_capshare.tcl`` checks against the kit's figures for the
drawn unit. The slow corner simulates the kit's cap_wcs, whose MIM is about
10% larger.

The bench runs nominal devices, so it sees differences of layout only. The
kit's mismatch of the MIM, 1% over the square root of the area in um2, gives
a unit of cap_share7 a sigma of about 0.21%, far inside the 3% of the rows.
No simulation of it was run.

A unit that is missing is caught in two ways, which signoff's faults check
plants (fault entries cap_share_unit_dropped_layout and
cap_share_unit_dropped_network). Without the unit in the layout alone, lvs
finds one capacitor fewer. Without it in the generator's network, the
schematic and the layout agree, and the capshare7 bench reads the plate of A3
alone. In the same run both faults were caught: lvs found 6 capacitors in
the layout against 7 in the schematic, and the capshare7 bench found the
largest deviation from the mean at 94.7% (typical) and 95.2% (slow).
