Design review table
===================

This table carries every finding of the design review of the architecture
forward, with the cases of the second review of the plan and the changes that
the comparator study made. Each row gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. A row whose
part is not built yet says so, and its item stands in ``signoff/pending``.

The runs named here are:

``margin benches``
   ``bench/margin.tcl``, run by ``signoff run`` as benches ``margin_maj3`` and
   ``margin_and4`` on the extracted gates at both corners. Each applies every
   input vector and reads V(I1) - V(I2) at the rise of SE, signed so that
   positive is correct.

``offset bench``
   ``bench/offset.tcl``, run by ``signoff run`` as bench ``offset`` on the
   extracted crtl_core. It judges the rows core_offset (30 mismatch samples at
   the typical corner), core_latency, core_pregain, core_kick,
   core_kick_balance, core_equalize_order and core_input_levels (nominal runs
   at both corners).

``comparator study``
   ``bench/study/run.sh``, the same bench on the schematic netlists of the study
   variants (``bench/study/variants.tcl``). Its results are in
   doc/crtl_core.rst.

``LVS``
   signoff's lvs check, Magic extraction against the xschem netlist in netgen.

``KLayout LVS``
   ``lvs/klayout_lvs.sh`` by ``make klayout_lvs``, part of ``make check``: the
   kit's KLayout deck on the GDS of crtl_core, crtl_tg_maj3 and crtl_tg_and4
   against the same xschem netlist.

``powerup bench``
   ``bench/powerup.tcl``, run by ``signoff run`` as bench ``powerup_maj3`` on
   the extracted crtl_tg_maj3 at both corners: the first evaluation of every
   vector from SN and TN at each pair of rails with the output latch set
   against the result, and the closest vectors after 1 us of E low.

``enable order bench``
   ``bench/enbuf_order.tcl``, run by ``signoff run`` as bench ``enbuf_order``
   on the extracted enbuf_x2 at both corners: five drivers with E and EB
   under different loads, and the time from each 50% crossing of E to the
   opposite crossing of EB on both edges of A.

``counter benches``
   ``bench/counter.tcl``, run by ``signoff run`` as benches ``margin_73s`` and
   ``settle_73s`` on the extracted cnt73_s at both corners, one ngspice run
   for each count s = 0 to 7. margin_73s takes each gate's least V(I1) - V(I2)
   from its INT to its latch enable, signed so that positive is correct, and
   prints the errors, the latency, the losing output and the shift of I1.
   settle_73s offsets the deciding first-layer gate by 10 mV towards its
   slower decision and takes the charge still to arrive on each second-layer
   I2 at its INT.

``calibration``
   ``bench/calibrate.tcl``, run by ``make`` on the extracted nominal cnt73_s
   at the typical corner. It reads V(I1) at each layer's latch enable for
   every count and writes each I2 plate's calibrated capacitance, which the
   generator then draws. doc/unit_capacitors.rst carries the result.

``characteriser``
   ``char/characterise.tcl``, run by ``make`` on the extracted gates at both
   corners. It writes the Liberty files in lib/, with delays, setup and hold,
   the least E-high and E-low widths, capacitance, energy and leakage.

``signoff models``
   signoff's logic, liberty and arcs checks on crtl_tg_maj3 and crtl_tg_and4.
   logic applies every input vector to the extracted gate at both corners
   and compares Y and YB with the Verilog model and the Liberty function.
   arcs simulates the Liberty tables, constraints, pulse widths, capacitance,
   energy and leakage again.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - 1
     - critical
     - Ungated latch halves held SN and TN near VDD in equalize, so the latch's
       own offset decided.
     - Header MP9 on SEB and footer MN8 on SE keep both halves off until SE.
       The study went further: EQ now shorts SN and TN and pulls both to VSS, so
       every integration starts from VSS (change C2 below).
     - offset bench (core_offset, core_pregain), and the powerup bench
       (powerup_maj3).
   * - 2
     - critical
     - The shared I1 collected every gate's disturbance (tail steps, a
       neutralizer), so a (7,3) counter counted 2 as 3.
     - No neutralizer. The tail turns on with E while R holds I1 and I2. The
       cascodes hold the pair's drains, and the current reaches SN and TN only
       in the integration window.
     - offset bench (core_kick, core_kick_balance), and the margin benches of
       crtl_tg_maj3 and crtl_tg_and4 (margin_maj3, margin_and4: V(I1) - V(I2)
       at SE for every input vector, both corners), and signoff models
       (logic: every vector of both gates at both corners). For the shared
       I1 of cnt73_s, the counter benches (margin_73s).
   * - 3
     - critical
     - A balance made only of MIM did not track I1 across the cap corners.
     - Each I2 gets I1's MIM total and replicas of its non-MIM loads.
     - LVS and KLayout LVS of crtl_tg_maj3 and crtl_tg_and4 (each I2 carries
       I1's MIM total), and their margin benches at the slow corner, where
       signoff simulates cap_wcs. cap_bcs is not run.
   * - 4
     - critical
     - The offset budget did not close, and benches that read V(I1) - V(I2)
       could not see device mismatch.
     - Offset is bisected on crtl_core with mismatch on. The pair grew from
       2 um2 to 8 um2 a side in the study (change C4).
     - offset bench (core_offset), and the hand check of the pair's share
       in ``tests/test_offset_hand.tcl`` (doc/crtl_core.rst, section Hand
       check of the offset).
   * - 5
     - major
     - Equalize polarity and the sense of D were wrong.
     - MEQ is one NMOS on EQ, high in equalize. D = NOR(SN, SEB), and SN falls
       when I1 wins.
     - offset bench (every bisection step checks that exactly one of D and DB
       rises, and the pre-gain run that I1 above I2 gives a one), and signoff
       models (logic: Y and YB of both gates as the function says, at both
       corners).
   * - 6
     - major
     - The second layer's reset closed while its plates were high, and a short
       E-high pulse reset nodes before the second layer decided.
     - R = NOR(EA, P) rises only after P has fallen. The least E-high and
       E-low widths are characterised with all ones followed by all zeros.
     - characteriser (min_pulse_width of E in the Liberty files), and
       signoff models (arcs: each width works and fails 30% short of it).
       cnt73_s's R waits for its second layer's plates (row V1). Its pulse
       widths come with its characterisation (review:pulse_width_pattern).
   * - 7
     - major
     - A settling limit in per cent of the last first-layer output left charge
       to arrive at SE2.
     - The figure is charge still to arrive, at most 0.05 unit. The first
       layer's W drivers are sized by their load in units.
     - counter benches (settle_73s, both corners).
   * - 8
     - major
     - The CI estimate exceeded 60 minutes.
     - Offset samples measure only the offset. ``make check`` and ``.ci/run``
       print every stage's time.
     - CI stage times.
   * - 9
     - minor
     - The array area left out the balance units.
     - The unit-capacitor report counts both.
     - doc/unit_capacitors.rst, written by ``gen/sumweigh units``.
   * - 10
     - minor
     - A threshold at or below zero could not be drawn.
     - ONE units go on I1 for T of 0 or less.
     - ``tests/test_network.tcl``: one case for each refusal, the cases just
       past each limit, and the NOR2 network (weights -1 -1, threshold 0).
   * - 11
     - major
     - The (31,5) counter cannot reach a 4-sigma margin.
     - None in this release. Its plan gets its own review.
     - None yet. cnt315_s stands in pending.
   * - 12
     - critical
     - With the pair's current stopped at SE, the drains climbed to VDD and
       lifted I1 by up to 3 units.
     - The tail runs through the whole evaluation. DUMP returns the current to
       VSS at SE, and the cascodes keep the drains still.
     - offset bench (core_kick: at most 0.02 unit from just before EQ falls to
       the fall of E). Unmet on the extracted netlist, see row C9. The margin
       and powerup benches of the gates read what the kick leaves at SE.
   * - 13
     - critical
     - A switched tail made the overdrive depend on V(I), so low thresholds
       were decided by the latch.
     - MP7 is a current source biased from the replica MB1. The integration
       ends on a replica current (change C3), so SN and TN reach the same level
       at every common mode.
     - offset bench (core_pregain over 15 thresholds, both corners), and the
       margin benches of the gates, whose least margins lie at a low and a
       high common mode.
   * - 14
     - major
     - From SN and TN at 1.08 V a first evaluation could not pass.
     - EQ pulls SN and TN to VSS in equalize, so no evaluation starts from a
       rail other than VSS.
     - powerup bench (powerup_maj3: no wrong first evaluation from either
       rail or after 1 us of E low, at both corners).
   * - 15
     - major
     - The two reset switches differed, and the reset hold, latency and tail
       energy were not budgeted.
     - MR1 and MR2 are identical, on one R. The bench prints the latency from
       E to D.
     - LVS and KLayout LVS (crtl_core matches the records), the offset bench
       (output_delay_ns), and the characteriser (delays from E, and the
       energy and leakage of E in the Liberty files), which signoff models
       simulate again (arcs).
   * - 16
     - minor
     - The tail and the equalize shared one signal, so the equalize shorted a
       powered latch.
     - Separate TON, SE and EQ. EQ = NOR(EC, SE) rises only after SE has
       fallen.
     - offset bench (core_equalize_order, the time from the fall of SE to the
       rise of EQ, positive), and the characteriser's least E-low width.
   * - 17
     - critical
     - The gate charge that a pair draws from the shared I1 bends V(I1)
       against s.
     - Thresholds and second-layer weights are calibrated on the measured
       curve.
     - calibration, and the counter benches (margin_73s before and after it).

Changes made by the comparator study
------------------------------------

The study started from the first candidate of the architecture's gate section
and changed it where a requirement was not met. doc/crtl_core.rst gives the
figures of each step.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - C1
     - critical
     - With the cascodes in the shared NWell (bulk at VDD), their sources sit
       about 0.55 V up, above the pair's drain limit V(I) + abs(Vtp) at the low
       thresholds, so the pair leaves saturation and the pre-gain falls at low
       common mode.
     - MC5 and MC6 sit in their own NWells, tied to their sources DN and DT,
       and are 12/0.13 so that their source level stays low.
     - comparator study, variants cascode_bulk_vdd and small_cascode against
       final.
   * - C2
     - major
     - Integrating from the equalize level of the previous cycle leaves SN and
       TN too high for the pair's drains at the low thresholds.
     - EQ shorts SN and TN and pulls both to VSS (MEQ, MRS1, MRS2). The weak
       pull-down of the candidate is not needed. The charge shared at the
       equalize is no longer recycled, which costs energy that the
       characteriser will report.
     - offset bench (core_pregain).
   * - C3
     - critical
     - A fixed delay from E to SE cannot follow the integration rate, which
       moves with the tail current and the corner. In an exploratory run with
       ideal control waveforms and the same window at both corners, SN reached
       0.21 V at the typical corner and 0.06 V at the slow one. That deck was
       not kept.
     - The integration ends when a replica current (MRP, from TAILB) has
       charged a replica node RP (MRC) to the trip point of a skewed inverter.
       DET then ends INT and raises SE.
     - offset bench (core_pregain at both corners).
   * - C4
     - critical
     - With a 2 um2 pair and a 1.0/0.25 latch, the offset sigma at schematic
       level exceeded 2.5 mV, with the latch's own offset the largest part.
       These were exploratory mismatch runs of 16 to 30 samples that were not
       kept. The study runner's figures for the final network are in
       doc/crtl_core.rst.
     - The pair is 16/0.5 (8 um2 a side, deeper in weak inversion for more
       gm/I), the latch NMOS 2/0.5 and the latch PMOS 2/0.25.
     - offset bench (core_offset) and the comparator study's mismatch runs.
   * - C5
     - major
     - A 3/1 NMOS latch with a 1/0.5 PMOS latch regenerated too slowly at the
       slow corner. In a run of the study runner whose bench read the decision
       8.9 ns after E, an input near the offset gave no decision. The present
       bench reads it at 17.9 ns, where the variant decides.
     - The latch sizes of C4.
     - comparator study, variant long_latch.
   * - C6
     - major
     - Integration started while the pair's common source was still settling
       after the plates rose, so V(I1) kept moving after INT. The variant
       early_integration kicks by 0.181 unit against 0.064 for the final
       network.
     - Four more inverters (MD1 to MD4) between P and EC.
     - comparator study, variant early_integration (core_kick).
   * - C7
     - major
     - Without cascodes the pair's drains follow SN and TN, and the kick on I1
       and I2 is 0.252 unit against 0.064 for the final network.
     - The cascodes of C1.
     - comparator study, variant no_cascode.

Findings on the extracted netlist
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - C8
     - critical
     - The first layout, routed without symmetry, put 15.7 fF of wiring on SN
       and 19.7 fF on TN and coupled DUMP, R and the other control nets
       unequally into the two sides. The extracted comparator had a mean
       offset of 8.2 mV over 30 samples, and with 12 mV of input every
       threshold of the pre-gain sweep decided wrongly.
     - The differential part is drawn as two mirror images, with the shared
       devices split in two (``gen/layout/mirror.tcl``).
     - offset bench (core_offset_mean, core_pregain_decisions).
   * - C9
     - major
     - On the extracted netlist of the first revision the kick on I1 and I2
       was 0.099 unit at the typical corner and 0.108 at the slow corner,
       against 0.02, and the two kicks differed by 0.019 and 0.023 unit,
       against 0.01. When DUMP emptied CN at SE, DN stepped by about 60 mV,
       the pair's common source CS followed, and I1 and I2 followed CS
       through the pair's gate capacitance. A 30 fF capacitor on TAILB, a
       slower dump switch or 50 fF on DN and DT, each tried on the extracted
       netlist with the earlier replica of C11, left the kick above 0.03.
     - None yet. The second revision changed the mechanism but not the
       outcome (row S7), and both rows stand in pending.
     - offset bench (core_kick, core_kick_balance).
   * - C10
     - major
     - The extracted first revision took 6.8 ns from E to D or DB at the
       typical corner and 11.8 ns at the slow corner, against the
       architecture's estimate of 3 to 4 ns at the slow corner for a whole
       (15,4) counter. The delay chain of 0.3/0.5 inverters drove long wires,
       R, P and EC waited for the tail's step and the common source to
       settle, and the window of C11 lasted 2.0 ns (typical) and 3.6 ns
       (slow).
     - The second revision (row S1).
     - offset bench (output_delay_ns, core_latency).

   * - C11
     - critical
     - The extracted sense nodes carry about 22 fF of wiring each that the
       replica node RP lacks, so the window ended with SN near 0.16 V instead
       of 0.3 V. The pre-gain fell to 22.5 mV and the offset sigma over 30
       samples rose to 2.51 mV, above the specification's 2.5 mV.
     - MRP narrowed from 0.50 to 0.30 um, so the replica trips later. On the
       extracted netlist the pre-gain rose to 34.1 mV (typical) and 29.4 mV
       (slow), and the offset sigma fell to 2.08 mV. The longer window raised
       the kick from 0.038 to 0.099 unit (row C9), which was accepted because
       core_offset is the specification's row.
     - offset bench (core_offset, core_pregain).

Second revision of the comparator
---------------------------------

Row 18 of the plan's review found that no requirement bound the latency. The
specification now locks it as core_latency, and the second revision was
designed against it. doc/crtl_core.rst gives its circuit, its time table and
the study's trade table. The runs named here are the offset bench on the
extracted netlist and the comparator study.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - 18
     - critical
     - No requirement bound the comparator's latency, and the first
       revision took 6.8 ns (typical) and 11.8 ns (slow) from E to D,
       extracted (row C10).
     - The specification locks core_latency, at most 1.5 ns at both
       corners. The second revision meets it (row S1).
     - offset bench (core_latency).
   * - S1
     - critical
     - The first revision's time went to a chain of eleven 0.5 um
       inverters (3.5 ns typical, 5.8 ns slow before the window), a window
       of 2.0 and 3.6 ns on a 29 uA and 14.5 uA tail, and a 0.5 um latch
       regenerating from mid-rail.
     - One gate per control step, drivers sized for the extracted wiring,
       a static tail of about four times the current, a 32/0.25 pair, a
       latch of 0.25 and 0.18 um devices whose header turns on first, and
       two-inverter output buffers.
     - offset bench (core_latency, and the parts start_ns,
       integration_ns, regeneration_ns and output_ns).
   * - S2
     - major
     - With the fast control chain but a tail and bias switched on with E,
       the bias node TAILB took about 3 ns to settle in a schematic run,
       the tail current and CS followed it, and V(I1) drifted by 36 mV
       through the evaluation. A switched tail also needs the reset hold
       that drains its step through R.
     - The tail and both bias branches run all the time, and the current
       goes to VSS outside the window. This costs a static current (256 uA
       typical, 126 uA slow, in the offset bench).
     - comparator study (variant bias_switched), offset bench
       (idle_current_ua, energy_fj).
   * - S3
     - major
     - With the replica MRP on the tail's own bias, TAILB moved by about
       46 mV during the evaluation in a schematic run, through MRP from the
       swing of RP and through MP7 from the step of CS, and V(I1) followed
       through CS.
     - The replica has its own bias MB3, MB4 and MOS capacitor MCR, and
       TAILB has the MOS capacitor MCB.
     - comparator study (variants shared_replica_bias, no_bias_decap).
   * - S4
     - major
     - With the footer on SE turning on first, the NMOS half pulled SN and
       TN down from about 0.3 V to 0.14 V before SEB turned the PMOS half
       on (extracted, slow corner), and regeneration then started from
       mid-rail, where both halves are weak at 1.08 V.
     - SEB = NAND(E, DET) turns the header on as the window ends, and SE
       follows one gate later. The bench reads the pre-gain at the latch
       enable, the earlier of the two.
     - offset bench (regeneration_ns, core_pregain).
   * - S5
     - major
     - The control nets of the extracted layout carry 20 to 29 fF of wiring
       (R, INT, SE, SEB, EQ). In the first extracted layout of the revision
       R fell 233 ps after E and P rose 221 ps after E at the slow corner,
       so the plates moved before the floating nodes were released.
     - The drivers were sized on the extracted netlist (R's NMOS is 3 um).
       The bench now reports the time from the fall of R to the rise of P,
       and the project row core_reset_order requires it to be positive.
     - offset bench (r_before_p_ps, core_reset_order).
   * - S6
     - critical
     - With 12/0.13 cascodes, DN sat about 0.48 V up and left the pair
       almost no drain headroom at a common mode of 0.05 V. In 16 mismatch
       seeds of such an extracted variant the offset (the worse of 0.05 V
       and 0.45 V in each seed) had a sigma of 5.1 mV.
     - 24/0.13 cascodes. The offset of the drawn network is still near the
       limit (row S10).
     - offset bench (core_offset, core_offset_mean).
   * - S7
     - major
     - The kick is 0.183 unit (typical) and 0.178 unit (slow), extracted.
       INT is still partly on when SEB falls, so the sense nodes' rise
       towards mid-rail reaches CN and DN, TAILB drifts by about 40 mV over
       the evaluation, and CN's ramp in the window passes through the
       cascodes to DN. A stronger INT pull-down (MIN2 4 um) lowered the kick
       to 0.153 unit but moved the layout and the replica trip, and the
       pre-gain fell to 9.3 mV at the slow corner.
     - None yet, it stands in pending. Gating SEB with DUMP would keep the
       latch off CN, at the cost of about two gate delays that the latency
       does not have.
     - offset bench (core_kick, core_kick_balance).
   * - S8
     - major
     - The pre-gain at the latch enable is 14.6 mV (typical) and 12.7 mV
       (slow), against 15 mV, least at the lowest and highest thresholds.
       The tail current that makes the window short puts the pair in
       moderate inversion, and the window ends with SN near 0.15 to 0.2 V.
     - None yet, it stands in pending. A longer window raises it and costs
       latency, which has 8 ps to spare at the slow corner.
     - offset bench (core_pregain), comparator study (long_window).
   * - S9
     - minor
     - The replica MRP runs into MRR while PB holds RP low, about 56 uA of
       the 234 uA that the schematic draws in equalize at the typical
       corner. A switch in series with MRP, tried on the extracted netlist,
       kicked the replica bias when it closed and lengthened the window
       from 0.49 to 0.92 ns at the slow corner.
     - None yet. The datasheet gives the idle current.
     - offset bench (idle_current_ua).
   * - S10
     - critical
     - The offset sigma of the extracted cell over signoff's 30 samples is
       2.79 mV, and 2.59 mV over 90 seeds of the same netlist, against the
       specification's 2.5 mV. The previous layout of
       the same network, without MDTR, gave 2.21 mV over the same seeds,
       which land on other devices when the extraction orders them
       differently. The latch decides from a pre-gain of 1.0 to 1.2, so
       its own offset (1.59 mV input-referred over 30 schematic seeds)
       adds to the pair's and the cascodes'. A longer NMOS latch (0.35 um)
       gave 1.89 mV against 2.04 mV over 30 schematic seeds for 35 ps more
       delay at the slow corner, which the latency does not have.
     - None yet. It stands in pending. More pre-gain needs a longer window,
       and the latency has 8 ps to spare at the slow corner.
     - offset bench (core_offset).
   * - S11
     - major
     - Plates scaled without crtl_core's input, E with a 50 ps edge. A
       0.3 ns edge took 1.60 ns at the slow corner.
     - Calibrated plates. Faster chain from E to PB, wider tail and header.
     - offset bench (core_latency, core_input_levels).
   * - S12
     - minor
     - With D and DB driving the gate's output latch and wiring, the slow
       corner took 1.507 ns.
     - Output inverters sized for that load (MOD2 1 um, MOD3 3 um, MOD4
       2 um, MOB alike), 1.492 ns.
     - offset bench (core_latency).

Review of the second revision
-----------------------------

A reviewer who had no part in the second revision received the gate's
requirements and the changed gate section, and worked three cases through it
with short ngspice runs on the extracted netlist: seven gates on one shared
I1, start-up and a 1 us idle at the slow corner, and the latency of a (15,4)
counter with its enable driver. Its decks were not kept in the repository.
The start-up case passed: after 1 us of E low with SN and TN at either rail,
the first evaluation was correct at the slow corner and no node drifted.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - V1
     - critical
     - crtl_core makes its own R and P from E. In a two-layer case, g8 on
       E1 and S2 on E2 1.6 ns later on one I1 at s = 12, S2's reset switch
       held I1 until E2, I1 fell from 0.298 V to 0.013 V, and S2 read 0
       where 12 - 8 >= 4 needs a 1. When E fell, I1 went to -0.29 V, the
       fault of review row 6 again. The architecture's counters need one R
       for the slice and one P for the plate drivers.
     - cnt73_s's comparators are crtl_core_slice, whose R and P are pins,
       and the slice drives one R and one P (section Counters). R is low
       from the rise of E until E, P and E2 are low and every second-layer
       plate is back at VSS. A single gate keeps the chain inside its own
       cell.
     - counter benches (margin_73s and settle_73s, every count of both
       layers at both corners, s = 5 among them), and ``tests/test_counter.tcl``
       (the slice's R and P gates by name and net).
   * - V2
     - major
     - The kick of one gate is 0.11 to 0.18 unit at the bench's point and
       at the ends of the common-mode range, and 0.47 unit on I1 with 0.06
       on I2 when the whole tail flows on one side. Seven gates on one I1
       at s = 7 put 6.4 mV (typical) and 6.5 mV (slow) on the wrong side
       of g8's V(I1) - V(I2) at SE, against a margin of 12 mV on the right
       side. With thresholds calibrated on the measured V(I1) curve, no
       decision was wrong.
     - None yet (row S7). The reviewer proposes steering that makes before
       it breaks, SEB one gate after INT is off, and a dump node held at
       the sense nodes' level.
     - offset bench (core_kick), and the counter benches (margin_73s prints
       the shift that the five gates put on I1 at each count).
   * - V3
     - major
     - DET fell only 2.17 ns (slow) after E fell, because DETB rose through
       the 0.15/0.5 PMOS. With 1 ns of E low at the slow corner the next
       evaluation turned the latch on at once, INT never rose, and a second
       evaluation with the first one's input decided wrongly.
     - MDTR (pmos 1.0/0.13 on P) pulls DETB up as soon as P falls. In the
       same deck the second evaluation now decides correctly. The
       minimum E-low width comes with the characteriser.
     - offset bench (short_low_wrong_decisions, row core_short_equalize:
       three evaluations with 1 ns of E low, the third with the opposite
       input).
   * - V4
     - major
     - INT starts two gates after P, which leaves no time for real plate
       drivers. With and2_1 drivers per unit on a 390 fF node at the slow
       corner, I1 and I2 were two-thirds settled when INT rose, the
       pre-gain fell from about 30 to 20 mV, and E to D took 1.555 ns.
       One and2_2 for 7.5 units of ONE gave a wrong decision at s = 7.
     - Not built yet. The gate's chain starts INT from a replica of its
       plate path, P is buffered for its fan-out, and ONE gets the same
       driver per unit as the inputs. It stands in pending as
       review:plate_path.
     - Not built yet: the gate's latency and margin benches with the
       generator's drivers come with crtl_tg_maj3.
   * - V5
     - major
     - The pre-gain is below 15 mV at both ends of the common-mode range at
       the slow corner, and the plan offered no change for it.
     - None yet (row S8). It stands in pending.
     - offset bench (core_pregain).
   * - V6
     - major
     - The always-on tail and its bias follow the corner and the supply: in
       equalize one comparator draws 116 uA (slow), 234 uA (typical) and
       412 uA (fast, 1.32 V, -40 C, a corner the project does not sign
       off), so a counter of 11 gates draws 1.3 to 4.5 mA with no way to
       switch it off. R couples 9.7 fF into TAILB and moves it by about
       60 mV at each edge, and it takes 3 to 4 ns to recover.
     - None yet. A bias shared by the slice from a reference that does
       not follow VDD, the replica off while PB is high, and TAILB shielded
       from R. It stands in pending as review:static_current.
     - offset bench (idle_current_ua, energy_fj).
   * - V7
     - minor
     - The offset bench measures the kick at one balanced point, from the
       fall of EQ, with plates that follow P at once. It cannot see the
       one-sided case of V2, what happens between the release of R and the
       fall of EQ, or the plate settling of V4.
     - None yet in the bench. The gate benches take real drivers (V4) and
       the margin benches every count (V2).
     - Not built yet: review:plate_path and review:margin_window.
   * - V8
     - minor
     - The kick difference compares the worst excursions of I1 and I2,
       which may come at different times and with opposite signs. In the
       study's final network at the slow corner, I1 went -0.035 unit and
       I2 +0.034 unit, and the figure read 0.069.
     - None yet. The figure reads high when the two worst excursions have
       opposite signs and can read low when they come at different times
       with the same sign. The difference of V(I1) and V(I2) taken at each
       time would follow the requirement more closely.
     - comparator study (kick_diff_units of every variant).

Threshold gates
---------------

The gate generator changed the plan in one place. The architecture drives
each plate with an AND gated by crtl_core's P, which stays inside the core,
so each plate is driven by NOR(not A, not E) from a local complement of E,
two stages after E (doc/crtl_tg.rst, section Operation). A reviewer who had
no part in the change received the gate's requirements and the changed drive
path, and worked five cases through it with 51 short ngspice runs on the
extracted crtl_tg_maj3 and crtl_tg_and4 at the typical and slow corners. Its
decks were not kept in the repository. Rows G5 to G7 are its faults; rows G1
to G4 and G8 came from the generator's tests and the margin benches.

The cases that passed in that review: with a 50 ps edge on E, R reached 10%
of VDD 9 to 13 ps (typical) and 12 to 25 ps (slow) before the first plate
moved. ONE lagged the plates by at most 15 ps at the slow corner and moved
the threshold by 2.4 to 4.0 mV. An input change up to 100 ps after E (200 ps
at the slow corner) was taken, and one from 300 ps (400 ps) on was not. The
shortest E-low that kept every evaluation correct was 0.4 ns at the typical
corner and 0.75 ns at the slow corner, set by crtl_core's equalize; the
offset bench's core_short_equalize row tries 1 ns only.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - G1
     - minor
     - The unit rule sized a node of more than 6.5 units below the kit's
       smallest MIM with a Vmim contact (1.54 um a side for the half unit),
       so maj7 and every gate up to the 31 inputs that the architecture
       allows were refused.
     - The generator takes the smallest unit, 7.6 fF, and adds the same MIM
       to VSS on both nodes until the largest sum is back at 0.5 V.
     - ``tests/test_network.tcl`` (maj7 and 20 inputs accepted, 21 inputs
       refused by case R6).
   * - G2
     - minor
     - The gate layout draws one row of MIMs a node beside the centre line,
       which holds about six units of the smallest size. maj7 needs 29.8 um
       where 24 um are free.
     - None yet. The layout script stops with a message that names the node
       and the width. The arrays of several rows come with cap_share.
     - ``tests/test_gate_layout.tcl`` (tg_seven refused, tg_mixed drawn).
   * - G3
     - minor
     - The kit's cap_cmim adds 0.04 fF/um of edge, so a half unit drawn at half
       the area held 0.507 unit, and the threshold moved by 0.007 unit.
     - Each side is solved from the area and edge capacitance together.
     - ``tests/test_network.tcl`` (half unit within 0.5% of half the unit).
   * - G4
     - minor
     - ``gen/sumweigh -out`` into a new folder failed after writing the
       network, because the schematic needs crtl_core's symbol beside it, and
       the layout views went into build/ whatever the folder.
     - The generator checks crtl_core's views before it writes anything, and
       the layout writes into the given folder.
     - ``tests/test_network.tcl`` (a folder without crtl_core's symbol) and
       ``tests/test_gate_layout.tcl`` (nothing written into build).
   * - G5
     - major
     - With slower E edges the integration starts before the plates have
       risen. In crtl_tg_and4 with every input high, plate PA1 stood at 97%
       at INT with a 50 ps edge and 35% (typical) or 52% (slow) with a 2 ns
       edge, and SN - TN at SE fell from 61.4 to 31.4 mV (typical). The
       local NE inverter, at a fan-out of about four, lags crtl_core's EB by
       29 to 178 ps.
     - None yet. INT should start from a replica of the plate drivers, which
       needs a change to crtl_core (review:plate_path). A faster NE would
       move the plates ahead of R's fall. Until then the Liberty files bound
       E's transition at 0.3 ns (max_transition), the end of their grid,
       below the 400 ps where the pre-gain loss was 12% (typical) and 4%
       (slow).
     - Review runs, and the characteriser (max_transition of E).
       review:plate_path stands in pending.
   * - G6
     - minor
     - R rises while the plates are still falling, so the plan's order on the
       falling edge does not hold. I1 and I2 dipped to -14 to -36 mV and were
       back within 1 mV after 0.7 to 0.8 ns (typical) and 1.2 to 1.4 ns
       (slow). With R = NOR(E, P, ONE) in a scratch variant the dip stayed,
       so the race adds only about 1 mV of residue at 1 ns of E low.
     - The drivers' comment and the datasheet now say what happens. The
       least E-low width is characterised with all ones followed by all
       zeros, so that the residue of the ones meets the zeros.
     - Review runs, the characteriser (min_pulse_width of E, low), and
       signoff models (arcs).
   * - G7
     - minor
     - The plates move before R is fully off. NE's fall pulls every plate 17
       to 71 mV below VSS while R is still at 0.11 to 0.65 V, and with 1 to
       2 ns edges the plates start rising while R is at 0.16 to 0.38 V.
     - None. The data-dependent charge difference between I1 and I2 was at
       most 0.11 fC, 0.0055 unit, under the kick rows' 0.02 and 0.01 unit.
     - Review runs.
   * - G8
     - minor
     - The largest sums reach about 0.6 V, not the 0.5 V that the unit is
       sized for. The extracted I1 carries about 63 fF of load against the
       56 fF of the rule, and the pair lifts I1 by 77 mV at SE when only I2
       rises.
     - None yet. The margins are 50 mV or more at both corners. The rule's
       load is to be revisited with the counters' calibration.
     - margin benches (i1_all_mv, i1_none_mv) and the hand check in
       ``tests/test_margin.tcl``.
   * - G9
     - major
     - The gate layout drew each MIM from its centre line with integer
       halves, so a side of an odd number of grid units came out 5 nm short
       (3.225 by 3.220 um in crtl_tg_maj3). The kit's KLayout deck compares
       MIM area and perimeter exactly and failed both gates. Netgen allows 1%
       on MIMs and passed them.
     - Each MIM is drawn its full side from its lower edge, and the Metal5
       plate grows with it.
     - KLayout LVS (``make klayout_lvs``) of crtl_tg_maj3 and crtl_tg_and4,
       and signoff's lvs.
   * - G10
     - minor
     - A gate's layout run rewrote build/mag/crtl_core.mag. A transistor cell
       that the gate draws with crtl_core's parameters takes the same name,
       and ``writeall force`` then saved crtl_core pointing at the gate's copy.
     - The gate run writes only its own three cells.
     - ``tests/test_klayout_lvs.tcl`` patches a copy of
       build/mag/crtl_core.mag, whose lines must be crtl_core's own.
   * - G11
     - minor
     - The E-high leakage states ignored the inputs. Each started from an
       operating point with E high, where I1 and I2 sit at DC levels.
     - Each starts at rest, and E rises once.
     - signoff spec rows static_power_maj3 and static_power_and4.
   * - G12
     - minor
     - The models sampled at E and kept an input change 6 to 58 ps later,
       which the Liberty allows and the gate takes.
     - Models take inputs midway through every corner's window.
     - spec rows model_window_maj3 and model_window_and4.

Row cells
---------

enbuf_x2 is the first row cell, and it changed the slice template in one
place. The architecture puts every cell's Metal2 pins at its top and bottom
edges, where the flipped cells of the rows above and below would meet them.
A row cell instead stands its pins inside the row, keeps every signal wire
inside its outline, widens by whole sites until its Metal3 tracks end inside
its sides, and draws the kit's pSD band over its PMOS half (README, section
Row cells). A reviewer who had no part in the change received the
requirements of the enable driver and the changed plan, and worked its
cases with KLayout runs of the kit's DRC and LVS decks on placed and routed
blocks of enbuf_x2 among kit cells, OpenROAD placements under the platform's
power grid, and ngspice runs of the schematic and extracted netlists at both
corners. Its scripts were not kept in the repository. Rows W1 to W3 are its
faults, and row W4 came from the driver's characterisation.

The cases that passed in that review: enbuf_x2 beside itself and beside the
kit's inv_1, nand2_1, buf_2, dfrbp_1, fill and decap cells, in every flip
and in flipped rows above and below, and beside crtl_tg_maj3 as a stand-in
for a counter macro, all clean in the kit's DRC. The router reached every pin
with no violation. With 215 fF on each output the 20% to 80% transitions were
0.207 to 0.234 ns at the slow corner, and 0.3 ns was reached at about 285 fF.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - W1
     - critical
     - Under a TopMetal1 stripe of the platform's power grid, the via stack
       on each rail lands a Metal2 pad that reaches 0.145 um from the row
       boundary. The cell's Metal2 started 0.31 um from the boundary, 0.165 um
       from the pad against the 0.21 um of rule M2.b, and six enbuf_x2 placed
       under two stripes gave 3 errors in the kit's DRC.
     - A row cell keeps its Metal2 0.355 um or more from each row boundary
       (gen/template.tcl, rail_via_pad_reach, and one Metal2 space). Pins now
       run from 0.355 to 3.425 um.
     - ``tests/test_row_layout.tcl`` (every Metal2 of the LEF clear of the
       pads), and signoff's routed check on the block.
   * - W2
     - major
     - EB came from A through one more stage than E, so its order against E
       followed the loads. With 215 fF on E and 10 fF on EB, EB fell 16 ps
       (typical) and 24 ps (slow) before E rose on the extracted netlist. A
       counter's reset opens as EB falls, and its tails start with E, so the
       reset could open first.
     - EB is driven from E itself, so it crosses only after E has. On the
       extracted netlist EB follows E by 25 ps (typical) and 43 ps (slow) at
       the least, with E at 20 fF and EB at 5 fF. The counter's own reset
       hold is drawn with the counter.
     - enable order bench (project row enbuf_x2_order, at least 0 ps, E and
       EB from 5 to 300 fF, both edges, both corners), and the second
       simulation in ``tests/test_enbuf_order.tcl``.
   * - W3
     - minor
     - The row cell had no Liberty or Verilog model yet, so the flow warned
       of a LEF master without a Liberty cell and could not time E and EB.
       The kit's KLayout LVS of a block left enbuf_x2 unmatched until its
       netlist's transistor calls were written as devices.
     - enbuf_x2 has Liberty at both corners and a Verilog model from the
       characteriser. The block's LVS is signoff's, which matches enbuf_x2.
     - signoff's liberty, arcs and routed checks.
   * - W4
     - minor
     - Since E drives EB's stage, the delay from A to EB grows with the load
       on E as well as with that on EB. A Liberty table knows only its own
       output's load, and the characteriser puts the same load on both, so
       static timing reports EB too early wherever E carries more load than
       EB.
     - None in Liberty, which cannot hold it. The datasheet says how the
       tables were taken, and the enable order bench holds EB after E for
       every pair of loads from 5 to 300 fF.
     - enable order bench (enbuf_x2_order) and ``tests/test_driver_sim.tcl``
       (the design point with equal loads).

Shared input networks
---------------------

cap_share7 and cap_share15 were drawn by the architecture's rules, and their
build showed four cases, rows U1 to U4. The runs named are signoff's checks
on the two cells and the capshare benches (``bench/capshare.tcl``, run by
``signoff run`` as benches ``capshare7`` and ``capshare15`` on the extracted
cells at both corners: each input stepped in turn with SUM held at 0 V, and
its coupling taken from the charge into SUM).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - U1
     - major
     - The architecture's budgets take C_load on the shared I1 as about 110 fF
       for (7,3) and 210 fF for (15,4). With crtl_core's 52 fF and a 4 fF
       riser for each gate, the unit rule gives 280 fF and 560 fF, and units
       of 34.5 fF and 32.2 fF, about 2.7 times the architecture's 12 to 13 fF.
       The margin in millivolts stays, but the array of cnt154_s grows to
       about 6,000 um2 and the plate drivers' energy by the same factor.
     - None in cap_share, which follows the rule. The unit shrinks with the
       comparator's third revision, whose input pair is smaller. The area
       study reports the array as drawn.
     - ``tests/test_counter.tcl`` (unit of each counter) and the unit
       capacitor report, doc/unit_capacitors.rst.
   * - U2
     - minor
     - SUM carries 8.7 fF (cap_share7) and 11.8 fF (cap_share15) of its own
       wiring to the supplies, and each input couples 0.64 fF to SUM beyond
       its MIM. The unit rule leaves both out, which lowers the swing by about
       2%.
     - None yet. The counters' margin benches measure the swing as drawn, and
       their calibration places each threshold on it.
     - capshare benches (coupling of each input), and the margin benches of
       the counters when they are built.
   * - U3
     - minor
     - The capshare rows run nominal devices on a regular extraction, so they
       catch a missing or wrongly sized unit but not the MIM mismatch, about
       0.21% sigma a unit by the kit's coefficient, worked by hand and not
       simulated.
     - None. The counters' offset and margin budgets carry the mismatch.
     - capshare benches, and the [[fault]] entries cap_share_unit_dropped
       (layout patch caught by lvs, network patch by capshare7).
   * - U4
     - minor
     - A comment in gen/layout/gate.tcl said that Magic's abstract obstructs
       TopVia1 over a gate's MIM array. It obstructs the metals only, so the
       gates' LEF has no cut obstruction.
     - The comment now says so. A via on TopVia1 needs Metal5 and TopMetal1,
       which are both obstructed over the whole gate, so no router can place
       one there. cap_share adds the TopVia1 obstruction itself.
     - signoff's lef check on every cell, and the routed check.

Counters
--------

cnt73_s is the first counter, and it changed the plan in five places. Its
comparators are crtl_core_slice, crtl_core with R and P taken as pins, whose
integration window starts at AND(E, P) so that the second layer's starts with
E2 although P rose with E. The slice makes one R and one P. R falls three
stages after E rises and rises only when E, P and E2 are low and the second
layer's plates W2, W4 and W6 are back at VSS. E2 starts from the first
layer's completion, read as exactly one of W and DB high for each first-layer
gate, and comes through enbuf_x2, whose EB output this revision leaves
unloaded. Each I2 carries four more reset switches on R and a 56/0.25 PMOS at
VDD that stands for the other four comparators' inputs on I1. Every input
passes a latch that is transparent while E is low.

On the extracted and calibrated cnt73_s the counter benches measured the
figures below (``signoff sim signoff/sumweigh.toml margin_73s`` and
``settle_73s`` on the build of commit 794d4ad). The least margin lies at s0
with s = 5 at both corners, and the latency at s = 7.

.. list-table:: Counter benches of cnt73_s
   :header-rows: 1

   * - figure
     - typical
     - slow
   * - least margin before calibration (mV)
     - -106.7
     - not run
   * - least margin after calibration (mV)
     - 24.5
     - 22.6
   * - wrong outputs over the 8 counts
     - 0
     - 0
   * - charge still to arrive on a second-layer I2 at its INT (unit)
     - 0.0104
     - 0.0079
   * - the same with the deciding gate four offset sigmas slower (unit)
     - 0.0105
     - 0.0079
   * - time from the last first-layer decision to E2 (ns)
     - 0.92
     - 1.51
   * - latency from E to the last output decision (ns)
     - 3.83
     - 6.37
   * - highest losing output (% of VDD)
     - 23.3
     - 23.8
   * - shift of I1 from INT to the first layer's latch enable, s = 0 and 7 (mV)
     - 10.0 and -3.0
     - 8.4 and -3.3

A reviewer who had no part in the change received the requirements and the
changed plan, and worked six cases through it with ngspice runs of the
nominal schematic netlist (no calibration) at the typical and slow corners.
Its decks were not kept in the repository. Rows K1 to K6 are its findings.
Rows K7 to K11 came from runs made while the counter was built, and
rows 22 and 24 are the plan review's.

The cases that passed in that review: R was at 10% of VDD 50 ps (typical)
and 79 ps (slow) before the first plate moved. The losing output of every
gate stayed within 6 mV for every count. With pulses of E of 0.5 and 0.8 ns,
E2 stayed within 4 mV of VSS, R and every plate returned to rest, and the
next evaluation was correct. The input latch showed no hold time at either
corner, also for changes during the second layer's window, and a setup time
of about 0.08 ns at the typical corner. Ten evaluations in a row with 0.6 ns
of E low left between -9.8 and +0.8 mV on the floating nodes.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - K1
     - critical
     - WB4, a 0.5/1.0 inverter, drove the 60 um of W4's last stage, and
       completion was read from D. At s = 4 (typical) E2 rose 1.100 ns and
       s1's integration began 1.197 ns after E, while W4 reached 90% only at
       1.285 ns, so about 1.6 units were still to arrive on I2_s1 and S1 read
       wrong at s = 4 and 6 at both corners.
     - Each W driver is a taper of two inverters, the first sized for a
       fan-out of about four, and completion reads W and DB, so E2 waits for
       the second layer's plates.
     - settle bench (settle_73s at the second layer's INT) and margin bench
       (margin_73s and its errors) on the extracted cnt73_s at both corners.
   * - K2
     - major
     - The settle figure read at the latch enable passed in exactly the runs
       of K1 (0.006 unit at s = 4), because the comparator integrates from INT
       to its replica's detection and the level in that window decides.
     - The settle figure is the worst from the second layer's INT to its
       latch enable, which is at INT since its plates only rise. The value at
       the latch enable is printed beside it.
     - settle bench (max_units and at_latch_units), and
       ``tests/test_counter_bench.tcl`` (a case past the limit at INT that
       passes at the latch enable fails).
   * - K3
     - major
     - The first layer's INT and its plates both rose six stages after E. At
       INT the input plates stood at 37 to 57% of VDD, and at the slow corner
       with s = 5 g6 decided 1 with V(I1) - V(I2) at -15.4 mV at its latch
       enable.
     - The comparators' P pins take PLATED, two inverters after ONE of g4,
       whose driver is sized per fF like every plate's. Delaying the first
       layer's INT by four inverters corrected g6 at both corners in the
       review run.
     - margin bench (the worst from INT to the latch enable, case R2).
   * - K4
     - major
     - R reaches 10% of VDD only 0.98 ns (typical) and 1.52 ns (slow) after E
       falls, since it waits for W4 to fall. With 0.4 ns of E low (typical)
       and 0.6 ns (slow), s = 7 followed by s = 1 read 0 and by s = 3 read 4.
       s = 7 followed by s = 0 read correctly at every width tried, so the
       pattern of the gates' characterisation misses it.
     - None yet. The least E-low width of the counters is to be
       characterised with pairs whose residue pushes the wrong way (s = 7
       then 1 or 3). It stands in pending as review:pulse_width_pattern.
     - Not built yet: the characterisation of cnt73_s.
   * - K5
     - major
     - A pulse of E of 0.8 ns (typical) after s = 1 with s = 7 let the first
       layer decide but not the second, so S2 took the new bit while S1 and
       S0 kept the old ones, and the outputs read 5.
     - S2's latch is set and reset only once s1 has decided (WAIT2, SET2,
       CLEAR2), so a pulse too short for the second layer leaves the whole
       word as it was. S0 and s1 decide within the same window.
     - Not built yet: the least E-high width of cnt73_s, characterised over
       every count (case R4).
   * - K6
     - minor
     - The largest sum reached 646 mV (typical) and 624 mV (slow), not the
       0.5 V that the unit is sized for, because the comparators load I1 with
       about 42 fF each against the 52 fF of the unit rule.
     - None. The margin grows with the swing, and the pair stayed in
       saturation in the review runs. The unit rule's load is to be revisited
       with the comparator's third revision.
     - margin bench (latency and margins at the slow corner).
   * - K7
     - major
     - The first pair replica, 64/0.25 for the four other comparators, was
       sized from a 47 fF load per comparator. In a schematic run of the
       nominal cnt73_s at the typical corner I2_s1 carried 240 fF of non-MIM
       load against 208 fF on I1, and s = 5 read 7.
     - The replica is 14 um in 7 fingers for each other comparator, 56/0.25,
       from the 42 fF per comparator of that run.
     - ``tests/test_counter.tcl`` (MPY sizes by hand), and the calibration
       (the scale of each I2 against I1's).
   * - K8
     - major
     - On the schematic, I2_s0 rose about 6% less per unit than I1, and the
       calibration asked for 245.4 fF of plates on a node that holds I1's
       241.7 fF of MIM.
     - The calibration refuses a plate set that leaves no drawable balance,
       naming the gate and the plates. The smaller replica of K7 lowers each
       I2's load below I1's, so the calibration shrinks the plates.
     - ``tests/test_counter.tcl`` (an overfilled calibration refused), and
       the calibration of the Makefile, which stops the build when it would
       overfill a node.
   * - K9
     - minor
     - I1 carries 88.6 fF of wiring against about 44 fF on each I2, and
       couples about 4 fF in all to the switching nets D, DB, W, E2 and DONE.
       With one replica band for each gate, I2's wiring had ranged from 44.8
       to 60.7 fF and R coupled up to 17.3 fF into it.
     - Every I2 takes the same path to one shared replica band, which leaves
       43.5 to 44.8 fF of wiring and 5.0 fF to R on each, against 4.7 fF from
       R to I1. The calibration on the extracted netlist absorbs the rest at
       the typical corner.
     - pex (cnt73_s.wiring_fF), and the margin bench at both corners.
   * - K10
     - major
     - Magic's transistor generator names a cell by a short hash of its
       parameters, and a two-finger NMOS of 0.7 um fingers in the calibrated
       counter took the name of the comparators' 0.6 um one
       (sg13_lv_nmos_BBNXHJ). The counter had loaded its subcells first, so its
       cell replaced theirs, and the drawing showed 91 Magic DRC errors and
       MDUN of every comparator 1.4 um wide in the layout against 1.2 um.
     - The counter's transistor cells carry its name as a prefix, and it
       reads its subcells' sizes from their LEF and loads them only after its
       own bands are drawn. The gates keep the generator's names, load
       crtl_core first, and showed no such case in LVS.
     - ``tests/test_counter_layout.tcl`` (every transistor cell of the drawn
       counter carries its name), and signoff's drc and lvs on cnt73_s.
   * - K11
     - minor
     - The latency from E to the last output is 3.83 ns at the typical corner
       and 6.37 ns at the slow corner, against the architecture's budget of
       1.5 ns a layer. In a probe run of the margin deck at s = 7 (typical,
       not kept) R fell 0.45 ns after E, PLATED rose at 1.11 ns and the first
       layer's INT at 1.30 ns. From g4's D at 1.91 ns, W4 took 0.17 ns,
       completion and DONE 0.67 ns through gates of 0.5 to 1.0 um, and enbuf_x2
       0.24 ns to E2.
     - None yet. No row of the specification bounds a counter's latency. The
       control gates are sized for a fan-out of four without their wiring,
       which spans the slice; sizing them for their wire loads is the first
       step.
     - margin bench (latency_ns at both corners).
   * - K12
     - minor
     - In a run with E high for 7 ns at the slow corner (not kept), the
       outputs were still invalid as E fell in 17 of 18 evaluations.
     - The README gives the benches' E window.
     - margin bench at both corners.
   * - 22
     - major
     - Completion read from D or DB would fire at the latch enable, since both
       sense nodes sit near the equalize level when SEB falls.
     - A gate counts as complete only when exactly one of W and DB is high.
       The losing output of every gate is measured in every evaluation.
     - margin bench (losing_pct, project row losing_output_73s, at most 10%
       of VDD), and the settle bench's E2 check with the deciding first-layer
       gate four offset sigmas slower (e2_margin_ns). The losing output
       peaked at 23% of VDD (table above) and peaks at 14% with the output
       inverters of row S12, so the row stands in pending until the
       comparator's third revision.
   * - 24
     - minor
     - If E falls before the first layer completes, every tail must still
       turn off.
     - None yet. crtl_core_slice keeps crtl_core's tail and biases, which
       never switch off, so cnt73_s draws about 1.17 mA at rest at the
       typical corner (233.6 uA a comparator in the review run). It stands in
       pending as review:tails_off until the comparator's tail switches with
       E.
     - Not built yet: powerup_73s prints the rest current after a short E
       pulse.

Cases of the second review of the plan
--------------------------------------

These cases were found by reading the plan. Parts that are not built yet carry
the rule here and an item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run
   * - R1
     - critical
     - Inputs reach the plates through an AND with P until the last SE, so a
       counter whose inputs change between SE1 and SE2 gives a sum of neither
       vector, and Liberty would need a hold time of nanoseconds.
     - Rule for the gates and counters: each input passes a latch that is
       transparent while E is low and closed by the rise of E, and setup and
       hold are characterised at that latch.
     - Built in cnt73_s, whose review runs found no hold time (section
       Counters). The gates do not have it yet (review:input_latch).
   * - R2
     - major
     - Margin and settling read at SE miss charge that arrives during the
       integration window.
     - The kick figure of crtl_core is already the worst excursion from INT to
       the fall of E. Rule for the margin and settle benches: take the worst
       from INT to the latch enable (the earlier of SE and SEB since the
       second revision), and run settle with the deciding first-layer gate
       offset by 10 mV towards its slower decision.
     - offset bench for the kick, and the counter benches (margin_73s from
       each gate's INT to its latch enable, settle_73s at the second layer's
       INT with the deciding gate offset).
   * - R3
     - major
     - Redrawing only the threshold capacitor cannot correct a second-layer
       gate, whose levels each need their own weight.
     - Rule for the counters: calibrate every second-layer weight capacitor as
       well as ONE, from midpoints of V(I1) measured at SE2.
     - calibration, which redraws ONE of every gate and every second-layer
       weight of cnt73_s, and the counter benches.
   * - R4
     - major
     - Minimum E-high width found with all ones then all zeros hides the
       failure of a counter at high counts.
     - Rule for the characteriser: the E-high width is the worst over every
       input count, with previous outputs equal and opposite. E-low keeps the
       present pattern.
     - characteriser (min_pulse_width of E, high, for crtl_tg_maj3 and
       crtl_tg_and4). The counters come with their own characterisation
       (review:pulse_width_pattern in pending).
   * - R5
     - major
     - core_offset limits only the sigma, so a systematic mean offset could use
       up the margin unseen.
     - The row core_offset_mean limits the mean of the same 30 samples to
       2 mV. With sigma at most 2.5 mV this keeps abs(mean) + 4 sigma within
       12 mV. The case held: the first extracted layout had a mean of 8.2 mV
       (row C8). The samples run at the typical corner only, with the worse
       of two common modes (0.05 V and 0.45 V) in each sample. The slow corner
       with mismatch is not run.
     - offset bench (core_offset_mean).
   * - R6
     - major
     - The generator accepts weights that it cannot balance or resolve, such
       as a1 + a2 - b1 - b2 - b3 - b4 >= 0 or a 31-input majority.
     - Rule for the gate generator: size and balance both nodes to the larger
       unit total, and refuse a network whose predicted margin is below
       12 mV, naming the parameter.
     - ``tests/test_network.tcl`` (20 inputs accepted at 12.50 mV, 21 refused
       at 11.90 mV, the threshold named at 11.63 mV, and a negative node the
       larger) and ``tests/test_counter.tcl`` (11.90 and 12.10 mV).
