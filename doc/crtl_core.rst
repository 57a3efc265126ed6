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
     - floating node of the positive weights, reset to VSS while R is high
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

The cell is a block of 9 rows of the slice template, 36.48 um by 34.02 um
(signoff reports 1280 um2 with the rails and NWell that overhang the outline),
drawn by ``gen/layout/crtl_core.tcl`` from the device records in
``gen/crtl_core.tcl``. Its signal pins are on Metal2, with I1, I2, D and DB at
the bottom edge and E at the top. Metal5 and TopMetal1 are free for the
capacitor arrays of the gates above it.

Layout
------

The differential part is drawn as two mirror images about the cell's vertical
centre line, in the bottom five rows. ``gen/layout/mirror.tcl`` finds the
device pairs in the records (MR1 and MR2, MP5 and MP6, and so on, 13 pairs) and
the net pairs that they imply (I1 and I2, DN and DT, CN and CT, SN and TN, OD
and OB, D and DB). One device of each pair goes into a half that the slice
router places and routes, and the other half is its mirror image. The shared
devices MP7, MEQ, MN8 and MP9 are each drawn as two parallel devices of half
width, one in each half, which LVS merges again. CS, FN and FP cross the centre
line on straight bridges, and SN and TN cross on a twist whose two paths are
mirror images. The bias, replica, detector, delay chain and logic sit in the
four rows above, and their nets reach the halves on a pair of mirrored Metal4
columns.

Mirroring matters because the comparator integrates a current difference on
CN and SN against CT and TN. A first layout routed without symmetry put 15.7 fF
of wiring on SN against 19.7 fF on TN, and coupled the control nets unequally
into the two sides. On its extracted netlist the offset bench found a
systematic offset of 8.7 mV at the typical corner without mismatch, where the
schematic shows none. In the mirrored
layout every net of a pair couples to every other net within 0.1 fF, and the
systematic offset is below 0.2 mV (design review row C8).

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

The integration window ends on a replica. MRP (0.30/0.5), biased like the tail, charges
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
     - at least 15 mV, four times the latch's own offset sigma
   * - largest excursion of V(I1) or V(I2) from INT to the fall of E
     - core_kick
     - at most 0.02 unit
   * - difference of the excursions on I1 and I2
     - core_kick_balance
     - at most 0.01 unit
   * - time from the fall of SE to the rise of EQ
     - core_equalize_order
     - positive
   * - mean offset over the 30 samples of core_offset
     - core_offset_mean
     - within 2 mV, so that abs(mean) + 4 sigma stays within 12 mV
   * - thresholds of the pre-gain sweep that decide zero with 12 mV of input
     - core_pregain_decisions
     - none

Every ``signoff run`` writes the extracted figures to
``build/signoff/sumweigh/report.json``. The table below comes from the
``signoff run`` of ``.ci/run`` on a clean clone on 2026-12-20, on the netlist
that signoff extracted from the mirrored layout. The offset samples use
signoff's seeds 1 to 30, and each sample's figure is the larger of the offsets
at common modes of 0.05 V and 0.45 V.

.. list-table:: Extracted crtl_core
   :header-rows: 1

   * - figure
     - typical
     - slow
     - limit
     - met
   * - offset sigma, 30 samples (mV)
     - 2.08
     - not run
     - at most 2.5
     - yes
   * - offset mean, 30 samples (mV)
     - 0.06
     - not run
     - within 2
     - yes
   * - offset without mismatch, 0.05 V and 0.45 V (mV)
     - -0.13, -0.06
     - -0.16, -0.06
     - 
     - 
   * - smallest pre-gain over 15 thresholds (mV)
     - 34.1
     - 29.4
     - at least 14
     - yes
   * - thresholds deciding wrongly with 12 mV of input
     - 0
     - 0
     - none
     - yes
   * - kick, largest of I1 and I2 (unit)
     - 0.099
     - 0.108
     - at most 0.02
     - no
   * - kick difference (unit)
     - 0.019
     - 0.023
     - at most 0.01
     - no
   * - fall of SE to rise of EQ (ps)
     - 2124
     - 3566
     - positive
     - yes
   * - integration window, INT to SE (ns)
     - 2.00
     - 3.63
     - 
     - 
   * - E to D or DB (ns)
     - 6.8
     - 11.8
     - 
     - 

The kick misses its limit on the extracted netlist, and the two open rows stand
in ``signoff/pending`` with their reasons. Design review rows C9 to C11 say
what was tried and what is next. The delay from E to the outputs is far longer
than the architecture's estimate for a whole counter, and stands in pending as
a budget item.

Comparator study
----------------

The study started from the first candidate of the architecture's gate section
and changed it until every requirement was met at schematic level. Each change
and its reason is a row of doc/design_review.rst (rows C1 to C7). You can repeat
the study with ``bench/study/run.sh``, which runs the offset bench on the
schematic netlist of every variant in ``bench/study/variants.tcl`` at both
corners without mismatch, and on the final network over 30 mismatch samples.
The figures below come from one such run on 2026-12-20 with the final network
of this page, summarised in ``build/study/summary.txt``. The bench reads each
decision 17.9 ns after E and takes the kick from just before EQ falls.

.. list-table:: Nominal runs of the study variants (schematic netlists)
   :header-rows: 1

   * - variant
     - corner
     - pre-gain min (mV)
     - kick (unit)
     - kick difference (unit)
     - SE to EQ (ps)
     - E to D or DB (ns)
   * - final
     - typical
     - 30.8
     - 0.064
     - 0.016
     - 1344
     - 3.61
   * - final
     - slow
     - 27.4
     - 0.071
     - 0.019
     - 2192
     - 6.14
   * - cascode_bulk_vdd
     - typical
     - 25.7
     - 0.036
     - 0.012
     - 1344
     - 3.61
   * - cascode_bulk_vdd
     - slow
     - 21.4
     - 0.039
     - 0.015
     - 2192
     - 6.13
   * - small_cascode
     - typical
     - 20.4
     - 0.095
     - 0.028
     - 1344
     - 3.61
   * - small_cascode
     - slow
     - 16.5
     - 0.107
     - 0.036
     - 2192
     - 6.15
   * - no_cascode
     - typical
     - 40.2
     - 0.252
     - 0.028
     - 1344
     - 3.60
   * - no_cascode
     - slow
     - 36.9
     - 0.251
     - 0.033
     - 2192
     - 6.12
   * - early_integration
     - typical
     - 52.9
     - 0.181
     - 0.013
     - 752
     - 3.01
   * - early_integration
     - slow
     - 42.0
     - 0.152
     - 0.018
     - 1236
     - 5.17
   * - long_latch
     - typical
     - 33.9
     - 0.050
     - 0.014
     - 1344
     - 3.47
   * - long_latch
     - slow
     - 31.1
     - 0.055
     - 0.016
     - 2193
     - 5.91

What each variant shows:

* The cascodes in the shared NWell (cascode_bulk_vdd) and the smaller cascodes
  (small_cascode) lose pre-gain, because the cascode's source level leaves the
  pair too little drain headroom at the low thresholds. The small cascodes also
  kick I1 and I2 harder.
* Without cascodes (no_cascode) the pair's drains follow the integration and
  the kick is four times that of the final network.
* Integration that starts before the pair's common source has settled
  (early_integration) gains pre-gain but nearly triples the kick.
* The longer latch (long_latch) decides in this run, but only because the bench
  now reads the decision 17.9 ns after E. An earlier bench that read it 3.5 ns
  after SE found no decision at the slow corner for an input near the offset,
  which is why the final latch is shorter (design review row C5).
* Even the final network kicks by 0.064 unit at schematic level, so the kick is
  not a layout effect alone (design review row C9). The cascodes in the shared
  NWell kick least, at the cost of pre-gain.

Offset over 30 mismatch samples of the final network at the typical corner, in
the same study run:

.. list-table::
   :header-rows: 1

   * - mismatch on
     - mean (mV)
     - sigma (mV)
     - abs(mean) + 4 sigma (mV)
   * - every device
     - 0.036
     - 2.294
     - 9.21
   * - latch devices only (MN3, MN4, MP1, MP2, MN8, MP9)
     - 0.037
     - 1.215
     - 4.90

The latch's own offset, referred to SN and TN, is its input-referred sigma times
the pre-gain per volt of input at the lowest thresholds: 1.215 mV times
35.0 mV / 12 mV, which is 3.54 mV. Four times that is 14.2 mV, which the
core_pregain row rounds up to 15 mV. The smallest pre-gain of the final network
is 27.4 mV at schematic level and 29.4 mV on the extracted netlist, both at the
slow corner.

As a hand check of the offset, the kit's PMOS threshold mismatch coefficient is
2.2 mV um per device, so the pair of 8 um2 devices alone gives
2.2 / sqrt(8) * sqrt(2) = 1.10 mV. The latch adds 1.22 mV, so in quadrature
the remaining devices (cascodes, switches, integration capacitors) account for
about 1.6 mV of the 2.29 mV.

What was not done
-----------------

* The offset at the slow corner with mismatch was not simulated. The
  specification's row asks for the typical corner only.
* The pre-gain requirement is checked against the latch's own offset measured
  at the typical corner only.
* The mean offset plus four sigma is reported at schematic level only. A signoff
  row for it over both corners and every common mode is still open (see the
  design review table, case R5).
* Energy per evaluation and the tail current are not measured here. They come
  with the characteriser.
