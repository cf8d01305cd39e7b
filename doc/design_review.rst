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
review and R2-1 to R2-4 from the second.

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
     - not yet covered: the faults are planted with the corner work and
       stand in signoff/pending
   * - DR-3
     - A model with one input transconductance cannot agree on settling.
     - breaks model_agreement
     - Separate NMOS and PMOS terms switched by a logistic of the common mode.
     - not yet covered: the model is not built and stands in signoff/pending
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

2 Figures of the second review's cases
======================================

`signoff run signoff/davit_rail.toml` on the committed sizes (2026-12-25,
the run of the README's table) gave these worst figures:

- R2-1: tracking error over the 30 samples at each one's trimmed code,
  1.61 mV (sample 6) against 2 mV; at mid-code the same samples gave
  1.94 mV (sample 15).
- R2-2: PSRR at 100 kHz with the input at 0.2 V and VDD - 0.2 V, 42.8 dB
  from VDD and 42.4 dB from ground (ss_3v0_85, input at 0.2 V), against
  51.4 dB and 50.8 dB at mid-supply, so the rails cost about 8.5 dB.
- R2-3: start-up with the input at 0.2 V and VDD - 0.2 V, 0.34 us at its
  slowest (ss_3v0_85, 1 us ramp).
- R2-4: phase margin 59.0 degrees at ff_3v6_m40 with the mirror at its
  floor or above (33 fingers).
