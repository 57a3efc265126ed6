crtl_core comparator
====================

crtl_core is the comparator under every gate and counter of sumweigh. It
compares two floating nodes, I1 and I2, once each time the enable E rises, and
answers on the dual-rail, return-to-zero outputs D and DB. This page describes
the second revision of the circuit as drawn, how you use it, where its time
goes, and the study that chose it.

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

The cell is a block of 10 rows of the slice template, 48.96 um by 37.80 um
(signoff reports 1891 um2 with the rails and NWell that overhang the outline),
drawn by ``gen/layout/crtl_core.tcl`` from the device records in
``gen/crtl_core.tcl``. Its signal pins are on Metal2. Metal5 and TopMetal1 are
free for the capacitor arrays of the gates above it.

Circuit
-------

The comparator integrates the current difference of a PMOS pair on two sense
nodes for a window set by a replica, then lets a latch regenerate.

.. list-table::
   :header-rows: 1

   * - part
     - devices, W/L in um
     - role
   * - reset
     - MR1, MR2, nmos 1.0/0.13, gate R
     - hold I1 and I2 at VSS in equalize, identical on both nodes
   * - tail
     - MP7, pmos 12/0.5, from the diode MB1 (3/0.5) and MB2 (0.3/1.0), with
       the MOS capacitor MCB (4/2) on TAILB
     - a current source that runs all the time, in equalize as well
   * - input pair
     - MP5, MP6, pmos 32/0.25
     - gates I1 and I2, drains DN and DT
   * - cascodes
     - MC5, MC6, pmos 24/0.13, gate VSS, each in its own NWell tied to its
       source
     - hold DN and DT near one level, drains CN and CT
   * - steering
     - MSI1, MSI2 on INT and MSD1, MSD2 on DUMP, nmos 1.0/0.13
     - send the cascodes' current into SN and TN during the window and to
       VSS outside it
   * - equalize
     - MEQ, MRS1, MRS2, nmos 0.5/0.13, gate EQ
     - short SN and TN and pull both to VSS
   * - latch
     - MN3, MN4, nmos 4/0.25, on the footer MN8 (6/0.13, SE); MP1, MP2,
       pmos 6/0.18, under the header MP9 (12/0.13, SEB)
     - both halves off until the latch enable
   * - outputs
     - MOD1 (pmos 2/0.13) and MOD2 (nmos 1/0.13) on TN, then MOD3 (pmos
       3/0.13) and MOD4 (nmos 2/0.13) on D, and MOB1 to MOB4 alike from SN
       to DB
     - D follows TN and DB follows SN, sized for the gate's output latch
   * - window replica
     - MRP, pmos 4.2/0.5, from its own bias MB3 (2/0.5), MB4 (0.3/1.0) and
       MCR (2/2), charges RP, loaded by MRC. MRR holds RP at VSS while PB is
       high. DETB and DET detect the trip, and MDTR (pmos 1.0/0.13 on P)
       pulls DETB up as soon as P falls.
     - ends the window when a copy of the integration has reached its level

The control signals are single CMOS gates of minimum length.

.. list-table::
   :header-rows: 1

   * - signal
     - logic
     - role
   * - EB
     - not E
     - the first stage towards P
   * - P
     - not EB
     - the plate enable of the gate's input drivers
   * - PB
     - not P
     - releases RP and starts INT
   * - R
     - NOR(E, P)
     - falls one gate after E rises, rises after P has fallen
   * - EQ
     - NOR(P, SE)
     - equalize, released one gate after P, closed only after SE has fallen
   * - INT
     - NOR(PB, DET)
     - integration window, from PB to the replica's trip
   * - DUMP
     - not INT
     - returns the cascodes' current to VSS outside the window
   * - SEB
     - NAND(E, DET)
     - header enable, low from the replica's trip until E falls
   * - SE
     - not SEB
     - footer enable, one gate after SEB

Sequence
--------

1. E rises. R falls one gate later and P rises two gates after E, so the
   floating nodes are released before the plates move. The tail is already
   on and the pair's common source CS already sits at its operating point
   with I1 and I2 at VSS, so there is no tail step to drain.
2. P raises the bottom plates through the gate's input drivers. EQ falls one
   gate after P and releases SN and TN.
3. PB falls, RP is released and INT rises. The cascodes' currents charge CN
   and SN, and CT and TN, and the pair integrates its current difference.
4. When RP trips DETB and DET, INT falls and SEB falls. The PMOS half of the
   latch pulls SN and TN up together and regenerates. SE rises one gate
   later and turns on the NMOS half. SN falls when V(I1) is above V(I2).
5. D or DB rises.
6. When E falls, SEB rises at once and SE falls one gate later, so both
   halves of the latch are off. P falls and the plates return to VSS. EQ
   rises once SE and P are low, MDTR and PB reset DETB and RP, DET falls,
   and R rises after P has fallen. The detector is ready again within 1 ns
   of E low at the slow corner.

The floating-node reset switches MR1 and MR2 close in equalize and open before
the bottom plates move.

Because the tail runs all the time, the cell draws a static current even while
E is low. The next section gives it with the energy per evaluation.

Layout
------

The differential part is drawn as two mirror images about the cell's vertical
centre line, in the bottom rows. ``gen/layout/mirror.tcl`` finds the device
pairs in the records (MR1 and MR2, MP5 and MP6, and so on, 12 pairs) and the
net pairs that they imply. One device of each pair goes into a half that the
slice router places and routes, and the other half is its mirror image. The
shared devices MP7, MEQ, MN8 and MP9 are each drawn as two parallel devices of
half width, one in each half, which LVS merges again. The control logic sits
in the rows above. The order of the records sets the placement, so the
steering switches, the equalize switches and the latch are listed together.

The script gives the rows above the count of least Metal3 and Metal4 length
among those that make the cell an even number of rows. The gates and the
counters stack their own rows on the comparator and expect its top rail to be
the one at its bottom. A 9-row crtl_core_slice put the counter's rows above it
upside down, and cnt73_s then failed DRC and LVS.

The counters also run Metal4 columns over the comparator's side edges, on
centres up to 1.68 um in from each edge. The comparator keeps that strip free
only because of where its placement puts its own columns, 2.37 um in at the
nearest. No rule of the script holds it. A wider variant with a column
1.49 um in failed the counter's DRC, so check cnt73_s after you resize a
device in the bottom rows.

Requirements and results
------------------------

The architecture's gate section sets the requirements. The offset bench
``bench/offset.tcl`` measures them on the extracted netlist in every
``signoff run``, with a floating node of 200 fF coupling and 170 fF to ground
on each input and a unit of 12 fF, as in a (15,4) counter. E rises and falls
as a ramp of 0.3 ns from 20% to 80%, the gates' max_transition, because a
gate gives crtl_core its own E pin. D and DB drive the output latch of
crtl_tg_maj3 and crtl_tg_and4, taken from the gates' own device records, with
2.95 fF of wiring on each and 10 fF on the latch's outputs Y and YB. The
bench times every delay from the 50% crossing of E, reads each decision
3.65 ns after that crossing and drops E 4.0 ns after it.

Each node takes the part of its plate's swing that its coupling capacitance
gets against everything else on the node, crtl_core's own input among it.
That input capacitance depends on the level, so before it measures anything
the bench runs two passes of a short evaluation at each common mode that it
uses and scales the plates until the nodes reach the common mode and 12 mV
between I1 and I2 at the rise of INT. The pre-gain sweep then runs each of
its 15 thresholds with I1 above I2 and again with I1 below. It reads the
pre-gain with I1 above, at the latch enable, the earlier of the rise of SE
and the fall of SEB. It reads the delay and the node levels with both signs,
and core_latency takes the longest delay of the sweep.

.. list-table::
   :header-rows: 1

   * - requirement
     - signoff row
     - limit
   * - input-referred offset, 30 mismatch samples, typical corner
     - core_offset (the specification's)
     - sigma at most 2.5 mV
   * - E to D or DB with 12 mV of input, longest over the 15 thresholds and
       both signs, both corners
     - core_latency (the specification's)
     - at most 1.5 ns
   * - SN - TN at the latch enable for each of 15 thresholds from 17 mV to
       0.5 V, with 12 mV of input, both corners
     - core_pregain
     - at least 15 mV
   * - largest excursion of V(I1) or V(I2) from the start of EQ's fall to
       the fall of E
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
     - within 2 mV
   * - evaluations of the pre-gain sweep that decide against 12 mV of
       input, either sign
     - core_pregain_decisions
     - none
   * - departure of the common mode or of V(I1) - V(I2) at the rise of INT
       from the bench's levels, over the pre-gain sweep
     - core_input_levels
     - at most 0.12 mV
   * - time from the fall of R to the rise of P after E rises
     - core_reset_order
     - positive
   * - wrong decisions of three evaluations with 1 ns of E low between them,
       the second with the first one's input and the third with the
       opposite input
     - core_short_equalize
     - none

Every ``signoff run`` writes the extracted figures to
``build/signoff/sumweigh/report.json``. The table below comes from a
``signoff run`` of the commit that sized the output inverters for the gate's
output latch, on its branch before the merge. The offset samples use signoff's seeds
1 to 30, and each sample's figure is the larger of the offsets at common
modes of 0.05 V and 0.45 V.

.. list-table:: Extracted crtl_core, second revision
   :header-rows: 1

   * - figure
     - typical
     - slow
     - limit
     - met
   * - offset sigma, 30 samples (mV)
     - 2.29
     - not run
     - at most 2.5
     - yes
   * - offset mean, 30 samples (mV)
     - -0.49
     - not run
     - within 2
     - yes
   * - E to D or DB, longest over the sweep (ns)
     - 0.888
     - 1.492
     - at most 1.5
     - yes
   * - smallest pre-gain over 15 thresholds (mV)
     - 16.09
     - 10.76
     - at least 15
     - typical only
   * - evaluations of the sweep deciding wrongly
     - 0
     - 0
     - none
     - yes
   * - kick, largest of I1 and I2 (unit)
     - 0.185
     - 0.184
     - at most 0.02
     - no
   * - kick difference (unit)
     - 0.026
     - 0.028
     - at most 0.01
     - no
   * - fall of SE to rise of EQ (ps)
     - 73.6
     - 116.3
     - positive
     - yes
   * - fall of R to rise of P (ps)
     - 32.0
     - 48.9
     - positive
     - yes
   * - wrong decisions in three evaluations with 1 ns of E low
     - 0
     - 0
     - none
     - yes
   * - departure of the node levels at the window (mV)
     - 0.035
     - 0.027
     - at most 0.12
     - yes

At the slow corner the delay runs from 1.437 ns at 0.16 and 0.19 V to
1.492 ns at the highest threshold, 0.5 V, which leaves 8 ps to the limit. At
the typical corner the lowest and the highest thresholds both take the
longest. The
pre-gain at the slow corner, the kick and the kick difference miss their rows
and stand in ``signoff/pending`` with their reasons. Design review rows S7,
S8 and S11 say what was tried.

A sigma over 30 samples is itself uncertain by about 13%, so the offset
meets the specification's limit by less than that uncertainty. The seeds also
land on other devices when the extraction orders them differently. Over the
same 30 seeds the layout before the output inverters were sized gave 2.24 mV
in the ``signoff run`` of its commit, and the layout before the resize for
the 0.3 ns edge gave 2.81 mV in a ``signoff sim`` run.

Hand check of the offset
~~~~~~~~~~~~~~~~~~~~~~~~

Signoff measures the offset sigma but does not set it against the kit's
mismatch data. The unit test ``tests/test_offset_hand.tcl`` does, each time
you run the unit tests.

The kit's MOS model library, mismatch section, gives sg13_lv_pmos a threshold
mismatch coefficient A_VT of 2.2 mV um. The model draws each instance's
threshold shift with a sigma of A_VT over the square root of m W L, where W is
the total width over all fingers and W and L are in um. MP5 and MP6 are 32/0.25
in 16 fingers, so W L is 8 um2 and each device's threshold has a sigma of
0.78 mV. The pair's input-referred share is the sigma of the difference of the
two thresholds:

    A_VT sqrt(2) / sqrt(W L) = 2.2 mV um x 1.414 / 2.83 um = 1.10 mV

The extracted netlist holds each side as 32 devices of 1/0.25, each with its
own draw, which gives the same figure.

A separate run put the kit's model on 120 instances of one pair device with
mismatch on, 40 at each of seeds 1 to 3, each diode-connected at 59 uA, half
the tail current. The drawn threshold shifts spread by 0.79 mV and the
source-gate voltages by 0.84 mV. The model also draws each instance's current
factor, width and length, which the source-gate voltage includes. The test
repeats the run on 40 instances at seed 1 and compares the spread of the
drawn shifts with the hand figure of one device.

The test reads the measured sigma and the latch devices' own share from
``tests/cases/offset/core_offset.txt``, which restates the signoff run of the
results above and the study's latch-only run. The table gives the hand
figures as fractions of the measured sigma over signoff's 30 samples.

.. list-table:: Hand figures against the extracted offset sigma
   :header-rows: 1

   * - figure
     - sigma (mV)
     - fraction of the measured 2.29 mV
   * - threshold mismatch of the pair, by hand
     - 1.10
     - 0.48
   * - pair and latch devices, root-sum-square
     - 1.90
     - 0.83

The pair's share lies below the measured sigma, as it must. The test also
asks that the measured sigma be at most twice the pair's share, and at 2.08
times it is just more than that, so this comparison stands in
``tests/misses.txt`` as a listed miss of the test. The root-sum-square with
the latch lies 17% below signoff's figure, within twice the uncertainty of a
30-sample sigma given above, which is the band that the test allows. Taken as
root-sum-square, about 1.3 mV of the extracted cell's offset comes from
devices outside the pair and the latch. The cascodes, the steering switches,
the equalize switches and the reset switches are the other devices on the
signal path. Their shares were not simulated.

Where the time goes
-------------------

The offset bench splits the delay from E to D or DB into four parts: from E
to the rise of INT, the integration window up to the latch enable, the
regeneration until SN and TN are half the supply apart, and the output stage.
It splits the evaluation at a common mode of 0.25 V, from the 50% crossing of
E's 0.3 ns edge, so the total lies below the longest delay of the sweep.
The first revision's figures come from a separate run on its extracted netlist
with the same floating nodes and E high for 20 ns, since the present bench
reads its decision too early for it.

.. list-table:: E to D or DB with 12 mV of input, extracted (ns)
   :header-rows: 1

   * - revision and corner
     - E to INT
     - window
     - regeneration
     - output
     - total
   * - first, typical
     - 3.478
     - 1.998
     - 0.952
     - 0.384
     - 6.812
   * - first, slow
     - 5.767
     - 3.634
     - 1.572
     - 0.841
     - 11.814
   * - second, typical
     - 0.236
     - 0.289
     - 0.264
     - 0.083
     - 0.872
   * - second, slow
     - 0.349
     - 0.509
     - 0.443
     - 0.139
     - 1.440

The second revision's figures come from the signoff run of the results
above. In the first revision the window runs to the rise of SE, which was
also its latch enable.

In the first revision a chain of eleven inverters of 0.5 um length took most
of the time before the window, and each rising edge took two to three times
as long as a falling one. Its tail of 29 uA (typical) and 14.5 uA (slow) then
charged about 42 fF on each side for the window, and its latch of 0.5 um
devices regenerated from mid-rail.

As a hand check of the first revision's window, the tail current and the
capacitance on CN and SN give C V / (I/2). With the plain sum of wiring and
device capacitance (65.7 fF typical, 65.1 fF slow) and SN at 0.30 and 0.29 V
at SE, the estimate is 1.37 ns (typical) and 2.58 ns (slow), against 2.00 and
3.63 ns simulated. The window includes about 0.9 ns (typical) and 1.5 ns
(slow) in which no charge reaches SN, from the delay of DUMP at its start and
the SE gate at its end. Taking only the charging phase and the capacitance
that the current sees, 41.7 and 42.4 fF from the slope of SN, the estimate is
1.03 and 2.00 ns against 1.12 and 2.17 ns simulated.

The second revision shortens every part. The control chain is one gate per
step, with drivers sized for the wiring of the extracted layout. The tail
carries about four times the current. The window ends with SN near 0.15 to
0.2 V. The header turns on as the window ends, and the latch devices are
shorter.

A 0.3 ns edge on E delays every gate that E drives. At the slow corner it
added about 0.1 ns before INT rose, and the cell then took 1.598 ns at a
common mode of 0.5 V. There the pair's common source CS sits near 0.93 V at
1.08 V, the tail runs in triode, and SN and TN reach only about 30 mV by the
latch enable, so the latch also regenerates from lower. The gates from E to
PB were therefore widened for a slow edge (MC1N 4 um, MC2N and MC2P 3 and
8 um, MC3N 3 um), with R's NMOS MRN1 at 6 um so that R still falls before P.
MIP1 (16 um) raises INT sooner after PB and MIN2 (3 um, with MDIP at 4 um)
lowers it sooner after DET. The header MP9 is 12 um. MP7 and MB1 are half
as wide again, at the same ratio, for more headroom, and MRP at 4.2 um brings
the window back to about 0.5 ns at the slow corner.

In a gate, D and DB each drive one side of the output latch and about 9 fF
of wiring. D rises once TN has passed the trip point of the first output
inverter and MOD2 has pulled OD down, so the output stage is sized for that
load. MOD2 and MOB2 are 1 um wide, which puts the first inverter's trip point
at 0.56 V at the slow corner in a separate DC run, against 0.58 V at 0.6 um.
MOD4 and MOB4 are 2 um wide, so that the second inverter holds the losing
output low while its sense node rises towards that trip point. MOD3 and MOB3
at 3 um pull D and DB up.

Power
-----

The tail, the two bias branches and the replica draw current all the time.
The replica's MRP runs into MRR while PB holds RP low, which is about a
quarter of the idle current.

.. list-table:: Supply current and energy, extracted, offset bench
   :header-rows: 1

   * - figure
     - typical
     - slow
   * - current from VDD in equalize (uA)
     - 256
     - 126
   * - energy from VDD over one 8 ns cycle, E high for half (fJ)
     - 3025
     - 1670

In a separate ngspice run of the schematic netlist at the typical corner,
with E low, the cell draws 252 uA, of which the tail takes 128 uA, its bias
branch 32 uA, the replica's bias branch 30 uA and the replica 61 uA.

As a hand check, the idle current times VDD over the 8 ns period plus the
switched capacitance times VDD squared gives the energy per evaluation. On
the extracted netlist before the resize for the 0.3 ns edge, about 575 fF
switched once per evaluation (the control nets with their wiring and gates,
one sense node, one output and the latch header node), which is 828 fJ at
1.2 V and 671 fJ at 1.08 V. It was not summed again, and the resizes since
add some gate area on the control nets and the output inverters. With the
idle current of the table, the estimate is 3.28 pJ (typical) and 1.76 pJ
(slow) against the bench's 3.03 and 1.67 pJ. The estimate counts coupling capacitance between two switching nets
twice, so it is the larger.

Comparator study
----------------

The study changes one part of the final network at a time and runs the offset
bench on each variant's schematic netlist at both corners without mismatch,
and over mismatch seeds at the typical corner. You can repeat it with
``make study`` (``bench/study/run.sh``, about 10 minutes on 8 cores), which
writes ``build/study/summary.txt``. The figures below come from one such run
of this revision. Schematic netlists have no wiring, so every variant is
faster and has more pre-gain than the drawn cell. The gate area is the sum of
width times length over the devices, not the layout area.

.. list-table:: Trade table, schematic netlists (delay, pre-gain, kick and energy at typical / slow)
   :header-rows: 1

   * - variant
     - E to D (ns)
     - pre-gain (mV)
     - kick (unit)
     - offset sigma (mV, seeds)
     - energy (fJ)
     - gate area (um2)
   * - final
     - 0.671 / 1.081
     - 23.5 / 21.5
     - 0.043 / 0.037
     - 2.31 (30), 2.75 (seeds 1 to 10)
     - 2763 / 1443
     - 71.2
   * - bias_switched
     - no decision
     - no decision
     - no decision
     - no decision
     - no decision
     - 71.2
   * - shared_replica_bias
     - 0.731 / 1.195
     - 22.9 / 21.2
     - 0.057 / 0.064
     - 1.70 (10)
     - 2401 / 1277
     - 65.9
   * - no_bias_decap
     - 0.671 / 1.081
     - 23.6 / 21.5
     - 0.055 / 0.041
     - 2.15 (10)
     - 2763 / 1443
     - 63.2
   * - slow_latch
     - 0.817 / 1.319
     - 29.5 / 26.9
     - 0.043 / 0.046
     - 3.13 (10)
     - 2749 / 1431
     - 70.0
   * - fast_latch
     - 0.627 / 1.019
     - 23.2 / 21.0
     - 0.043 / 0.042
     - 3.36 (10)
     - 2748 / 1430
     - 69.6
   * - long_pair
     - 0.686 / 1.098
     - 15.9 / 15.9
     - 0.027 / 0.030
     - 3.63 (10)
     - 2741 / 1433
     - 71.2
   * - short_pair
     - 0.677 / 1.085
     - 20.4 / 20.2
     - 0.045 / 0.050
     - 3.59 (10)
     - 2741 / 1432
     - 63.2
   * - narrow_cascode
     - 0.689 / 1.110
     - 15.3 / 14.0
     - 0.107 / 0.085
     - 3.46 (10)
     - 2763 / 1442
     - 68.1
   * - wide_cascode
     - 0.667 / 1.076
     - 25.6 / 20.7
     - 0.034 / 0.046
     - 2.71 (10)
     - 2764 / 1443
     - 74.3
   * - long_window
     - 0.721 / 1.165
     - 23.0 / 21.5
     - 0.065 / 0.066
     - 2.94 (10)
     - 2676 / 1401
     - 70.6
   * - short_window
     - 0.642 / 1.032
     - 21.7 / 19.5
     - 0.043 / 0.032
     - 2.85 (10)
     - 2857 / 1488
     - 71.9

The variants are:

* bias_switched turns the tail bias and the replica bias on with E, as the
  first revision did, and keeps MCB and MCR. The bias node starts near VDD
  and takes more than 2 ns to settle, so the pair integrates almost nothing
  and the latch decides on its own. No run decided by the input.
* shared_replica_bias feeds the replica from TAILB and saves 46 uA, but the
  swing of RP reaches the tail and the kick rises by a third (typical) to
  three quarters (slow).
* no_bias_decap drops MCB. The kick rises by about a quarter at the typical
  corner.
* slow_latch is the first revision's latch of 0.5 and 0.25 um devices. It has
  more pre-gain and regenerates 0.15 ns (typical) and 0.24 ns (slow) slower.
  On the extracted netlist those 0.2 ns do not fit.
* fast_latch shortens the latch to 0.13 um. It saves 0.04 to 0.06 ns.
* long_pair is the first revision's 16/0.5 pair. It loses a quarter to a
  third of the pre-gain, because the same current sits deeper in strong
  inversion. short_pair halves the gate area on I1 at a loss of about a
  tenth of the pre-gain.
* narrow_cascode leaves the pair little drain headroom at the lowest
  threshold, which costs a third of the pre-gain and more than doubles the
  kick.
  wide_cascode does the opposite at 3 um2 more gate area and more wiring on
  CN.
* long_window and short_window move the replica's trip. The pre-gain follows
  the level that SN reaches, and the delay follows the window.

A sigma over 10 seeds is uncertain by about a quarter. In this run the final
network gives 2.75 mV over its first 10 seeds and 2.31 mV over 30, so the
offset column tells the variants apart only where they differ by more than
that. The final network's latch devices alone give 1.55 mV over the same 30
seeds.

The drawn cell behaves differently from the schematic. On the extracted
netlist SN and CN carry about 22 and 20 fF of wiring and the control nets 20
to 29 fF, so the final network takes 0.89 and 1.49 ns instead of 0.67 and
1.08 ns, and its pre-gain at the slow corner falls below 15 mV. The table below sets the two
drawn revisions against the rows of the gate's requirements. The first
revision's figures come from the offset bench as it was then, with a 50 ps
edge on E, the delay at one common mode and plates scaled without the
comparator's input capacitance. The second revision's come from the signoff
run of the results above.

.. list-table:: The two drawn revisions against the comparator's rows, extracted
   :header-rows: 1

   * - row
     - first revision
     - second revision
   * - core_offset (the specification's)
     - 2.08 mV, met
     - 2.29 mV, met
   * - core_latency (the specification's)
     - 6.8 / 11.8 ns, not met
     - 0.89 / 1.49 ns, met
   * - core_offset_mean
     - 0.06 mV, met
     - -0.49 mV, met
   * - core_pregain
     - 34.1 / 29.4 mV, met
     - 16.1 / 10.8 mV, not met at the slow corner
   * - core_pregain_decisions
     - none, met
     - none, met
   * - core_kick
     - 0.099 / 0.108 unit, not met
     - 0.185 / 0.184 unit, not met
   * - core_kick_balance
     - 0.019 / 0.023 unit, not met
     - 0.026 / 0.028 unit, not met
   * - core_equalize_order
     - 2124 / 3566 ps, met
     - 74 / 116 ps, met
   * - core_reset_order
     - 340 / 560 ps in a separate run, met
     - 32 / 49 ps, met
   * - core_short_equalize
     - not run
     - none, met
   * - core_input_levels
     - not run
     - 0.035 / 0.027 mV, met

The second revision meets eight of the eleven rows, both of the
specification's among them, and the first revision six of the nine that were
run on it. The first missed the latency by a factor of eight, and the latency
is the row that every gate and counter inherits. The second revision's price
is the pre-gain at the slow corner, a kick almost twice the first revision's,
and the static current of the Power section.

The counters' variant
---------------------

A counter needs one R and one P for the whole slice (design review row V1),
so its comparators are crtl_core_slice, which gen/crtl_core_slice.tcl derives
from crtl_core's device list. It takes R and P as pins and drops crtl_core's
own R gate (MRN1, MRN2, MRP1, MRP2) and its chain from E to P (MC1 and MC2).
A NAND of E and P makes PB, and an inverter makes PL, the local start of the
integration window, which MDTR, MQN1 and MQP1 read where crtl_core reads P. A
second-layer comparator on E2 therefore starts its window at E2, although P
rose with the first layer. The same script draws it, 48.96 um by 37.80 um in
10 rows. Every other device, the pair, the cascodes, the latch and the tail
among them, is crtl_core's.

.. list-table:: crtl_core_slice at schematic level, ``tclsh bench/core_slice.tcl``
   :header-rows: 1

   * - corner
     - E to D or DB, first layer
     - E2 to D or DB, second layer
   * - typical
     - 0.684 ns
     - 0.554 ns
   * - slow
     - 1.037 ns
     - 0.904 ns

In that run R falls 90 ps and P rises 120 ps after E from ideal sources,
each node carries 280 fF, and the plates put 12 mV between I1 and I2 both
ways. Every decision was correct and the losing output stayed within 0.1% of
VDD. signoff checks crtl_core_slice only inside cnt73_s.

What was not done
-----------------

* The offset at the slow corner with mismatch was not simulated. The
  specification's row asks for the typical corner only.
* The study's variants are schematic-level runs. Of the study, only the final
  network and the first revision were drawn and extracted. The variants
  tried while resizing for the 0.3 ns edge were drawn and extracted, and the
  commit message of that resize lists them.
* The output inverter sizes tried for the gate's load were simulated with
  devices added in parallel to the extracted netlists of crtl_core and
  cnt73_s. Only the kept sizes were drawn, and the commit message of that
  change lists the others.
* The kick and the kick balance miss their rows on the extracted netlist at
  both corners, and the pre-gain at the slow corner. They stand in
  ``signoff/pending`` with the mechanism found, and doc/design_review.rst
  says what was tried.
