.. ---------------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=========================
Davit-rail design review
=========================

1 Findings
==========

The plan was reviewed before any circuit was designed, and again after a
second reading of the plan and the specification. Each finding is a failing
case worked by hand. The table gives its severity, the fix that was made, and
the run or test that covers it. Findings DR-1 to DR-9 come from the first
review, R2-1 to R2-4 from the second, and R3-1 to R3-13 from the review of
the first circuit, whose netlists were read and whose benches were run at
the corners and over the input range.

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 28 18

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Phase margin budgeted at the slow end only. With both pairs at
       ff_3v6_m40 the bandwidth is 3.5 times larger and weak cascode branches
       give a lightly damped GP, GN, OUT pair.
     - breaks phase_margin
     - Cascode branches near 90 uA, cascoded Miller compensation, lower
       mirror degenerated with rppd, sizing cost evaluated at ff_3v6_m40.
     - loop bench at every corner and level (pm_deg, ugb_mhz); settling
       bench 10 mV step (overshoot_pct)
   * - DR-2
     - The planted circuit faults of the first plan could not fail their rows.
     - breaks sign-off
     - Faults moved to the class-AB bias leg (four times its width) and both
       Miller capacitors (twice their side).
     - faults fault_class_ab_bias_leg (quiescent_current),
       fault_miller_side (settling) and fault_miller_side_model
       (model_settling) in every `signoff run`
   * - DR-3
     - A model with one input transconductance cannot agree on settling.
     - breaks model_agreement
     - Separate NMOS and PMOS terms, each switched by a logistic of its tail's
       gate, with its own gm, offset, mirror doublet and slew currents.
     - model bench at the five corners and levels 0, 0.5 and 1, both
       directions: worst 14.7 % at ss_3v0_85, least 3.4 % at ff_3v6_m40
   * - DR-4
     - The kit has no transmission gate for 3.3 V signals.
     - breaks buffer_function
     - The function bench builds its gate from sg13_hv devices with
       half-size dummies and hv inverter drivers, and reads the error just
       before the opening edge.
     - function bench at every corner
   * - DR-5
     - A bit search that ends on a 1 never measures the code above, and a
       heavy MSB group makes the mid-code step too large.
     - breaks offset_after_trim in the tail
     - The procedure measures the chosen code and both neighbours and keeps
       the smallest. It verifies the bit weights and the steps at 15/16,
       31/32 and 47/48. The unit sinks are 1 um by 20 um.
     - trim bench over 30 samples; the heavy-MSB case in the trim tests
   * - DR-6
     - Summing-stack headroom at ff_3v6_85 was not budgeted, so the lower
       stack falls into triode when OUT sources 160 uA near VDD.
     - breaks dc_gain and tracking_error at ff_3v6_85
     - Sizing cost at all four slow and fast corners with a saturation
       margin term.
     - tracking bench prints headroom_mv at every corner
   * - DR-7
     - Small input devices help phase and settling, so the annealer would
       shrink them below the matching floors.
     - breaks tracking_error_mismatch
     - Matching areas are the lower bounds of the sizing grid, and the
       acceptance runs the tracking bench over the 30 seeds.
     - sizing acceptance rows in sizing/history.csv;
       tracking_error_mismatch row
   * - DR-8
     - trust-constr with its default difference step sees no change in the
       simulated figures, so its gradient is zero.
     - breaks the sizing technique
     - Variables are scaled to their grid steps and the gradient is taken
       over one grid step. Evaluations and iterations are counted.
     - refinement tests in tests/test_sizing.py; gradient rows in
       sizing/history.csv
   * - DR-9
     - An upper summing source of one tail current collapses its node during
       a falling slew.
     - costs settling and model margin
     - Each upper source carries at least 1.2 tail currents plus the DAC's
       full scale, enforced as a penalty in the sizing cost.
     - settling bench prints ft_min_v at every corner and level
   * - R2-1
     - Tracking is checked only at mid-code. A sample trimmed at mid-supply
       shifts by twice as much near a rail, where one pair conducts.
     - breaks the trimmed part's tracking
     - The trim procedure runs the tracking sweep at each sample's own
       trimmed code.
     - project row tracking_error_trimmed over the 30 samples
   * - R2-2
     - PSRR is measured only at mid-supply. Near a rail one pair is off, the
       transconductance halves and rejection falls by about 6 dB.
     - breaks psrr_vdd and psrr_gnd near the rails
     - The psrr bench takes the same level parameter as the loop bench.
     - project rows psrr_vdd_rails and psrr_gnd_rails at levels 0 and 1
   * - R2-3
     - The start-up figure passes a buffer that settles at a wrong level.
     - hides a failed start-up
     - The startup bench prints no figure unless OUT ends within 5 mV of
       INP, and it runs with the input near each rail.
     - startup row, and project row startup_rails at levels 0 and 1
   * - R2-4
     - A 0.1 uA floor on the lower mirror needs devices of about 1250 um2,
       whose gate capacitance puts the mirror doublet below the phase-margin
       budget.
     - breaks phase_margin
     - The mirror floor was derived from the 2 mV tracking row instead. The
       degeneration takes most of the mirror's share, so the floor is
       24 fingers of 10 um by 4 um (960 um2), and the sizing cost holds the
       phase margin at ff_3v6_m40 with that floor in place.
     - sizing acceptance at five corners and 30 seeds; loop bench at
       ff_3v6_m40
   * - R3-1
     - Upper cascode MC1 in triode at ff_3v6_85 while only the PMOS pair
       conducts. VCP and VCN came from single high-Vgs diodes.
     - breaks dc_gain near the rails
     - Wide-swing bias levels that copy the stacks' degeneration drop and
       current density (design note 9).
     - project rows summing_headroom and dc_gain_rails (openloop bench at
       levels 0 and 1)
   * - R3-2
     - The bias diodes set 84 % of the output noise, and the bias lines took
       20 mV to 40 mV kicks in a step.
     - costs noise and settling
     - cap_cmim on every bias line, degenerated upper sources and lower
       mirror, separate tail lines (design note 10).
     - noise bench; stretch row output_noise
   * - R3-3
     - Gain margin of 6.8 dB to 9.1 dB, set by a resonance above the
       unity-gain frequency.
     - breaks stability after extraction
     - Shorter, wider output-branch cascodes, narrower NMOS output device,
       Miller capacitors scaled with the PMOS pair (design note 11).
     - loop bench prints gm_db over every phase crossing; project row
       gain_margin at every corner and level
   * - R3-4
     - The settling bench's small step was a 0.51 V step from the low level.
     - hides ringing
     - The input rests at the centre for 1 us before the 10 mV step.
     - settling bench; test of the small step against a slew-limited
       stand-in
   * - R3-5
     - Tracking over mismatch missed at the hot corners. The PMOS-only
       transconductance was 2.7 times below the both-pair one.
     - breaks tracking_error_mismatch_corners
     - PMOS pair at L 1 um and balanced against the NMOS pair, degenerated
       upper sources, larger mirror area, sizing cost with six hot-corner
       samples.
     - tracking_error_mismatch_corners; project row input_gm_balance
   * - R3-6
     - The trim procedure did not check the code it kept.
     - passes a wrong trim
     - The procedure fails when a kept code away from the ends leaves more
       than the larger step beside it.
     - trim tests with the search decision inverted
   * - R3-7
     - The sizing flow held its own copies of the limits.
     - lets the cost drift from the rows
     - davit/limits.py reads the locked copy and the project rows.
     - sizing tests of the limits and of the worst pick in both orders
   * - R3-8
     - The class-AB floating pair split 17 uA and 65 uA and cut off in the
       upper part of the range.
     - costs distortion and settling
     - Reference stacks as exact fractions of the devices they copy; replica
       NMOS mirroring a diode under the replica PMOS; output floating NMOS
       at L 1 um (design note 12).
     - project rows output_quiescent_ratio, output_least_current and
       floating_least_current
   * - R3-9
     - Tests that proved little (an unmatched SimulationError, a stale area
       floor, a DAC test of its own model).
     - hides bench failures
     - Matches on the message, the 240 um2 floor, the DAC cell simulated.
     - tests/test_benches.py, tests/test_flow.py, tests/test_trim.py
   * - R3-10
     - The DAC was not centred at code 32, and its unit was stated as 43 nA.
     - offsets the trim range
     - A centring unit always sinks from FT1, and the generated schematic
       gives 63 separate units (design note 14).
     - trim tests of the DAC cell at codes 0, 31, 32, 33 and 63
   * - R3-11
     - The annealer drew a Cauchy step per axis on one shared scale, clipped
       at the grid ends, and counted batches as temperature steps.
     - weakens the sizing technique
     - Joint isotropic Cauchy step, scaled per variable, reflected at the
       ends, k counted per candidate.
     - annealer tests in tests/test_sizing.py; sizing/runs.csv
   * - R3-12
     - The refinement simulated grid points only and stalled in one cell.
     - weakens the sizing technique
     - Relaxed sizes simulated, central one-step differences, the rows as
       trust-constr constraints, rounded result accepted.
     - refinement tests; sizing/history.csv and sizing/runs.csv
   * - R3-13
     - `make` wrote only the netlists, and `make typical` left the tracking
       row unmeasured.
     - breaks the first use
     - `all` is the default goal, and the tracking and function benches
       give their figures as printed.
     - both README commands on a fresh clone with an empty HOME

2 Figures of the second review's cases
======================================

`signoff run signoff/davit_rail.toml` on the committed sizes (2026-12-25,
the run of the README's table) gave these worst figures:

- R2-1: tracking error over the 30 samples at each one's trimmed code,
  1.40 mV (sample 15) against 2 mV; at mid-code the same samples gave
  0.92 mV (sample 29).
- R2-2: PSRR at 100 kHz with the input at 0.2 V and VDD - 0.2 V, 43.7 dB
  from VDD and 43.2 dB from ground (ss_3v0_85, input at 0.2 V), against
  49.9 dB and 49.3 dB at mid-supply.
- R2-3: start-up with the input at 0.2 V and VDD - 0.2 V, 0.96 us at its
  slowest (ss_3v0_m40, 1 us ramp).
- R2-4: phase margin 62.1 degrees at ff_3v6_m40 with the mirror above its
  floor (35 fingers).

3 Figures before and after the repairs
======================================

The figures before are those of the first circuit's review. The figures
after come from `signoff run signoff/davit_rail.toml` on the committed
sizes with the mended replica pair (design note 12), with davit_input,
davit_summing and davit_output extracted from their layouts (capacitance
only) and davit_bias and davit_trim schematic, except where another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Id
     - Before
     - After
   * - R3-1
     - headroom_mv -60 mV at ff_3v6_85; loop gain about 75 dB at 1 Hz with
       the input at 0.2 V there
     - summing_headroom 28.9 mV at its least (ss_3v0_m40, the replica PMOS
       with the input at 0.2 V); dc_gain_rails 88.1 dB at its least
       (ff_3v6_85, input at 0.2 V)
   * - R3-2
     - about 170 uV rms at tt_3v3_27, 84 % from the bias cell
     - output_noise 57.6 uV at tt_3v3_27 and 67.4 uV at ff_3v6_85, so the
       60 uV stretch row is missed at the two hot corners; the lower
       mirror's rppd give 13.5 uV of it at tt_3v3_27 (noise bench log)
   * - R3-3
     - gain margin 6.8 dB (ss_3v0_85, level 0.5); 12.0 % overshoot on a
       true 10 mV step at ff_3v6_m40
     - gain_margin 14.6 dB at its least (ss_3v0_85, level 0.5; 13.3 dB on
       the schematic with estimated wire loads); phase margin 62.2 degrees;
       overshoot 8.6 % to 9.8 % at ff_3v6_m40
   * - R3-4
     - overshoot_pct 4.3 % at ff_3v6_m40 on a 0.51 V step
     - 9.8 % at ff_3v6_m40 on the true 10 mV step, the largest of the 15
       settling runs
   * - R3-5
     - tracking over mismatch 2.22 mV at ff_3v6_85 and 2.03 mV at
       ss_3v0_85
     - 1.21 mV at ff_3v6_85 (sample 11) and 1.13 mV at tt_3v3_27; 1.23 mV
       at the trimmed code; transconductance spread 11.4 % at its largest
       (input_gm_balance)
   * - R3-6
     - with the search decision inverted, exit 0 with code 62 and 3.37 mV
     - with the search decision inverted in a copy, `python3 -m davit.trim
       --corner tt_3v3_27 --seed 3` exits 2 and reports code 1 at
       -2.90 mV against steps of 0.075 mV (run on the first sizes of the
       repaired circuit)
   * - R3-8
     - floating pair 17 uA and 65 uA at tt_3v3_27; output stage current
       113 uA to 698 uA over the range
     - output stage current 116 uA to 204 uA over the range at tt_3v3_27
       (ratio 1.76); smaller output device at least 78.8 uA with the load;
       every half of the floating pair and of its replica at least 6.9 uA
       (ff_3v6_85), and at least 10.4 uA at the five crossings
       (doc/crossings.rst)
   * - R3-10
     - code 32 with 32 units on FT2 against 31 on FT1
     - code 32 within 0.05 of a unit of zero in the DAC cell test
   * - R3-11, R3-12
     - nothing beat the start until evaluation 108; refinement stayed in
       one grid cell
     - sizing/runs.csv, lines 1 to 3, and design notes 15 to 17
   * - R3-13
     - `make` wrote only the netlists; `make typical` exited 1
     - `make` printed the table and exited 0 once the replica pair was
       mended (before that it exited non-zero on the missed
       floating_least_current row); `make test` ran as CI on a fresh clone
       with an empty HOME

4 Drawn core
============

The three leaves of the signal path were drawn and checked by
`signoff run signoff/davit_core.toml -j 6` (SIGNOFF PASS) and by
layout/rules.py in `make layout`. The table gives what each leaf showed.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 58

   * - Leaf
     - Area (um2)
     - Wiring (fF)
     - Checks
   * - davit_input
     - 7,330
     - 806
     - DRC clean, LVS matched, LU.b and wide-metal spacing clean;
       tracking 0.042 mV at its worst (ff_3v6_m40, core_input_tracking)
   * - davit_summing
     - 44,015
     - 1,683
     - DRC clean, LVS matched, LU.b and wide-metal spacing clean; open-loop
       gain 113.4 dB at its least (ff_3v6_85, core_summing_gain)
   * - davit_output
     - 15,305
     - 255
     - DRC clean, LVS matched, LU.b and wide-metal spacing clean; phase
       margin 62.2 degrees at its least (ff_3v6_m40, level 0.5,
       core_output_phase_margin)

The planted layout fault (a drain strap of one NMOS input unit on the other
drain's track) failed lvs of davit_input in the same run. Not yet done on
the drawn core: the summing stage's matched rows are one row each, so its
lower mirror (seven units of five fingers a device) is interdigitated but
not a common centroid, and its T1/T2 and S1/S2 routes differ by one strap
pitch (2 um); the leaf is 357 um by 124 um, set by that row. About 55 fF
of the extraction lies on GP and GN, 12 fF of it between them inside the
floating pair. The rsil bodies are left floating by Magic's extraction,
so their capacitance of about 6 fF each to the substrate is missing from
the Miller nodes. Section 5 gives what has since been repaired: the crossed
mirror (R4-1) and the bodies' capacitance (R4-2).

5 Review of the drawn core
==========================

The review of the drawn core found eight items, R4-1 to R4-8. The table
gives each with the figures before and after its repair and the row, test
or run that covers it. "CI run" is the run of `.ci/run` of the README's
results (section 2 of the README); "by hand" names a `signoff sim` of one
bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 8 26 30 36

   * - Id
     - Finding
     - Before
     - After
   * - R4-1
     - The lower mirror MM1/MM2 was one row of 7 + 7 units of five
       fingers, and that row set the summing leaf's width.
     - MM1/MM2 gate centroids 3.343 um apart (the layout test run on the
       earlier GDS); leaf 356.9 um by 123.3 um, 44,015 um2, device cells
       27 % of it
     - 36 fingers a device in six units of six, A B A B A B over
       B A B A B A, and MS1/MS2 as A B B A over B A A B, each pair over two
       crossed rows with dummies and a tie strip between the rows; the
       sizing grid moves the mirror in steps of 12 fingers. Centroids from
       the GDS (tests/test_layout.py): 0.000 um for MS1/MS2 and MM1/MM2,
       0.486 um for MN1/MN2 and 0.302 um for MP1/MP2. Leaf 195.9 um by
       161.1 um, 31,572 um2 (area row), device cells 39 %. davit_core
       SIGNOFF PASS in the CI run, and every row of davit_rail rerun there
   * - R4-2
     - Each resistor body's capacitance to substrate lay on a floating net,
       and the input PMOS well on TP had none.
     - 190 fF of bodies in davit_summing and 12 fF in davit_output on
       Rfloat nets; nothing on TP. At tt_3v3_27 (by hand, loop and psrr):
       phase margin 68.17 deg and gain margin 16.11 dB at mid-supply, PSRR
       52.08 dB (VDD) and 51.17 dB (ground) at 100 kHz
     - The join moves the bodies onto their terminals, half at each, and
       puts the kit's n-well junction at 1 V, 127 fF, on TP
       (tests/test_extract.py, and the well's rectangle against the GDS in
       tests/test_layout.py); pending row extraction_resistor_bodies. At
       tt_3v3_27, with the grid change of R4-8 in the same run: 68.13 deg,
       15.97 dB, 52.07 dB and 51.18 dB
   * - R4-3
     - The kit's deck counts gate area as poly capacitance to substrate, so
       gate capacitance is counted twice.
     - not stated
     - Left in, on the pessimistic side: 30.4, 42.3 and 7.5 % of the
       extracted capacitance of davit_input, davit_summing and
       davit_output, printed by the join (`make extract`); pending row
       extraction_gate_area; design note 31
   * - R4-4
     - No row measured the offset shift under fast supply ripple, the
       headline's condition.
     - no bench; PSRR at 100 kHz and 1 MHz only
     - ripple bench and row ripple_offset_shift (at most 0.3 mV): 0.188 mV
       at its worst in the CI run (ff_3v6_m40, input at VDD - 0.2 V), and
       0.184 mV at ss_3v0_m40 by hand; met with the circuit as it was
       (design notes 27 and 28)
   * - R4-5
     - The top level's wire loads assumed 150 um bias lines, and FT2 and
       FB2 had no route into davit_output.
     - 10 to 30 fF a net; FT2 and FB2 25 fF
     - Floorplan of the core (layout/floorplan.py, README section 7),
       447 um by 276 um; each load from its route, 5 to 450 um and 1 to
       65 fF, with FT2 450 um (65 fF) and FB2 429 um (62 fF); a layout test
       holds spice/davit_rail.spice to the floorplan. Every row rerun in
       the CI run. The longer summing-node routes doubled the falling
       overshoot at VDD - 0.2 V and moved the model's agreement past 15 %
       until the model was mended (design note 32)
   * - R4-6
     - The output noise stretch row (60 uV) was missed at ss_3v0_85 and
       ff_3v6_85 and not listed.
     - 67.4 uV at ff_3v6_85 (previous CI run)
     - The noise bench prints each block's share (davit/noise.py). The
       bias generator's cascode lines are fed through 500 kOhm rhigh, so
       that their diodes' noise sees a 0.24 MHz pole (design note 29):
       59.5 uV at ff_3v6_85 in the CI run, met at every corner
   * - R4-7
     - The README's opening said that the offset is trimmed to within
       0.4 mV, which holds at mid-supply only.
     - one sentence
     - The opening gives the offset after trim at mid-supply (0.031 mV at
       its worst over 30 samples) and its change over the input range
       (tracking error over mismatch 1.30 mV at mid-code and 1.88 mV at
       each sample's own code, CI run)
   * - R4-8
     - davit_bias held MPC at 0.8333 um, off the 5 nm grid.
     - MPC 0.8333 um; ratioed copies unsnapped
     - MPC 0.835 um; the sizing space snaps every ratioed copy to the grid;
       tests over every width and length of build/netlist and over random
       grid points of the space (tests/test_sizing.py)

6 Review of stability in large steps
====================================

The fourth review found the buffer ringing and locking after large steps
(R5-1) and the project's first command failing on a fresh clone (R5-2). A
reviewer of the plan's section on large steps added RD-1 to RD-5. The table
gives each with its failing case, severity, the figures before and after
its repair, and the row, test or run that covers it. "CI run" is the run of
`.ci/run` of the README's results; "by hand" names a `signoff sim` of one
bench at one corner on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 8 24 10 28 30

   * - Id
     - Finding and failing case
     - Severity
     - Before
     - After
   * - R5-1
     - Large steps ring near 200 MHz and can lock into a sustained
       oscillation; a kick at rest at mid-supply leaves one that never
       decays. Failing case: the 2 V fall about mid-supply and the kick at
       mid-supply of bench/slewing.sp.
     - high
     - By hand at tt_3v3_27: travel ratio 181, hold 951 mV, kick 1068 mV
       (the fall from 2.65 V to 0.65 V locks at about 0.7 V peak to peak)
     - Gate snubbers RSP, CSP, RSN and CSN (4 kOhm rppd and 1 pF MIM from
       GP to VDD and GN to VSS), design note 33. Rows slewing_travel,
       slewing_hold and slewing_kick in the CI run: at most 1.115, 0.092 mV
       and 0.0079 mV over the five corners; the patch
       tests/faults/gate_snubber_removed.patch brings the ring back
       (design note 33)
   * - R5-2
     - `make` exits 2 on a fresh clone after printing the table, since
       signoff shortens the run folder's name that the typical recipe read.
     - medium
     - exit 2 with every row met
     - The typical recipe runs into build/typical with `--out` and prints
       its table from there; `.ci/run` runs `make typical BENCHES=quiescent`
       before `make test`, so a broken recipe fails CI. On a fresh clone
       with an empty HOME `make` exits 0 after 5 min 25 s (README section 3)
   * - RD-1
     - A loop gain at INN or at an operating point held at DC cannot see
       the ring, since the global loop is open in a large step and no
       current flows in the Miller capacitors at DC.
     - high
     - margins at rest only (62.3 deg at INN at worst)
     - Return ratio of the local loop at the output devices' common drain,
       frozen in the slew with the Miller currents supplied by sources, and
       a pulse injected during a fall (design note 33): -3.0 to 0.3 deg in
       a fall before, 41.1 to 44.5 deg after, at tt_3v3_27
   * - RD-2
     - An oscillation that coexists with a stable rest state is started
       only by some kicks.
     - high
     - no row; by hand 1068 mV after the kick at mid-supply (tt_3v3_27)
     - Row slewing_kick: ten cycles of 3 mA at 200 MHz into OUT at rest at
       0.2 V, mid-supply and VDD - 0.2 V, each followed by 400 ns
   * - RD-3
     - The 1 V steps were judged only by benches at a 1 ns gear step,
       which damp a 200 MHz ring.
     - medium
     - 1 V falls travelled 2.5 to 14.6 times their step at tt_3v3_27 (by
       hand, bench/slewing.sp at 0.1 ns)
     - The slewing bench holds the 1 V steps at 0.2 V, mid-supply and
       VDD - 0.2 V in both directions; with the settling and function
       benches' step halved their figures move by at most 0.8 % at
       tt_3v3_27 (design note 33)
   * - RD-4
     - The travel ratio alone passes a ring of tens of millivolts that dies
       within a few cycles.
     - medium
     - no row on the loop that rings; by hand at tt_3v3_27 its least
       |1 + T| was 0.022 in a falling slew (0.30 at rest)
     - Project row local_margin, at least 0.5, on the local loop's least
       |1 + T| at rest and frozen in a fall and a rise (bench/local.sp,
       davit/local.py, tests/test_local.py): 0.687 at its worst
       (ff_3v6_m40) in the CI run; the fault
       fault_gate_snubber_removed plants the slip and this row catches it
   * - RD-5
     - The slewing bench adds to a two-core CI of 25 min 26 s.
     - low
     - 25 min 26 s on two cores, 10 min 42 s on every core
     - `.ci/run` timed again with the new benches: 45 min 58 s on two
       cores and 16 min 50 s on every core (README section 2); the slewing
       bench's first rest and its rests after the ramps were shortened
       from 400 and 200 ns to 200 and 100 ns. Two-core CI is over its
       30 minutes and stands in signoff/pending (design note 38)
   * - R6-1
     - Phase margin dips where the PMOS tail leaves saturation
       (ff_3v6_m40, 2.75 V).
     - medium
     - 54.68 deg; 54.48 deg at 3.0 V
     - 5 um tail fingers, VTP decoupled: 55.92 and 55.73 deg; rows
       phase_margin_turnoff, phase_margin_turnoff_3v0 (design notes 39, 40)
