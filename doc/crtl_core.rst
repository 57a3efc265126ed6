crtl_core comparator
====================

crtl_core is the comparator under every gate and counter of sumweigh. It
compares two floating nodes, I1 and I2, once each time the enable E rises, and
answers on the dual-rail, return-to-zero outputs D and DB. This page describes
the circuit as drawn, how you use it, and the study that chose it.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - I1
     - input
     - floating node of the positive weights; reset to VSS while R is high
   * - I2
     - input
     - floating node of the negative weights and the threshold
   * - E
     - input
     - enable, high to evaluate
   * - D
     - output
     - high when V(I1) is above V(I2) at the decision, low in equalize
   * - DB
     - output
     - high when V(I1) is below V(I2) at the decision, low in equalize
   * - VDD, VSS
     - inout
     - supplies, on the Metal1 rails

The cell is a block of 7 rows of the slice template, 25.44 um wide, drawn by
``gen/layout/crtl_core.tcl`` from the device records in ``gen/crtl_core.tcl``.
Its signal pins are on Metal2 at the bottom and top edges. Metal5 and
TopMetal1 are free for the capacitor arrays of the gates above it.

Circuit
-------

The PMOS input pair MP5 and MP6 (16/0.5 each) reads I1 and I2. Its tail MP7 is
a current source biased from the diode MB1 while TON is high. The cascodes MC5
and MC6 (12/0.13) sit in their own NWells, tied to their sources, with their
gates at VSS, and hold the pair's drains DN and DT still. Their drains CN and
CT go either to VSS through MSD1 and MSD2 (DUMP) or to the sense nodes SN and
TN through MSI1 and MSI2 (INT). MCN and MCT add integration capacitance to CN
and CT, so that the latch on SN and TN stays light when it regenerates.

The latch is MN3 and MN4 (2/0.5) over the footer MN8 on SE, and MP1 and MP2
(2/0.25) under the header MP9 on SEB. Both halves are off until SE. In
equalize, EQ shorts SN and TN (MEQ) and pulls both to VSS (MRS1, MRS2). The
outputs are D = NOR(SN, SEB) and DB = NOR(TN, SEB), skewed with weak PMOS so
that a sense node partway up reads as a one.

The integration window ends on a replica. MRP, biased like the tail, charges
the replica node RP (loaded by MRC) from the moment EQ falls. When RP reaches
the trip point of the skewed inverter MDTN and MDTP, DET rises, INT falls and
SE rises. The window therefore follows the tail current and the corner, and SN
and TN reach about the same level at every common mode.

A chain of slow inverters derives the other controls from E.

.. list-table::
   :header-rows: 1

   * - signal
     - logic
     - role
   * - TON
     - E or P
     - turns the tail and its bias on with E, off after P has fallen
   * - R
     - NOR(EA, P)
     - holds I1 and I2 at VSS until EA, two stages after E
   * - P
     - E after four stages
     - the plate enable of the gate's input drivers
   * - EQ
     - NOR(EC, SE)
     - equalize and reset of SN and TN, released when EC rises, closed only
       after SE has fallen
   * - INT
     - NOR(ECB, DET)
     - integration window, from EC to the replica's trip
   * - DUMP
     - not INT
     - returns the cascodes' current to VSS outside the window
   * - SE
     - NOR(EB, DETB, INT)
     - latch enable, after INT has fallen

Sequence
--------

1. E rises. TON turns the tail on while R still holds I1 and I2 at VSS, so the
   tail's step on the pair's common source is drained.
2. R falls, then P rises and the gate's drivers raise the bottom plates.
3. EC rises after six more stages, when the common source has followed the
   new inputs. EQ falls, INT rises and the pair's current difference
   integrates on CN, CT, SN and TN. RP starts to charge.
4. RP trips DET. INT falls, DUMP rises and SE rises. The latch regenerates
   from the difference between SN and TN. SN falls when V(I1) is above V(I2).
5. D or DB rises.
6. When E falls, SE falls at once, then P, then TON, and R rises after P. EQ
   rises after SE, when EC falls.

The floating-node reset switches MR1 and MR2 close in equalize and open before
the bottom plates move.

Requirements and results
------------------------

The architecture's gate section sets the requirements. The offset bench
``bench/offset.tcl`` measures them on the extracted netlist in every
``signoff run``, with a floating node of 200 fF coupling and 170 fF to ground
on each input and a unit of 12 fF, as in a (15,4) counter.

.. list-table::
   :header-rows: 1

   * - requirement
     - signoff row
     - limit
   * - input-referred offset, 30 mismatch samples, typical corner
     - core_offset (the specification's)
     - sigma at most 2.5 mV
   * - SN - TN at SE for each of 15 thresholds from 17 mV to 0.5 V, with
       12 mV of input, both corners
     - core_pregain
     - at least 14 mV, four times the latch's own offset sigma
   * - largest excursion of V(I1) or V(I2) from INT to the fall of E
     - core_kick
     - at most 0.02 unit
   * - difference of the excursions on I1 and I2
     - core_kick_balance
     - at most 0.01 unit
   * - time from the fall of SE to the rise of EQ
     - core_equalize_order
     - positive

STUDY_RESULTS
