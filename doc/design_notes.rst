.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures, their causes and fixes
.. ---------------------------------------------------------------------------

=======================
Davit-rail design notes
=======================

Each note records a failure met while the buffer was designed and sized, the
run that showed it, its cause and its fix. Figures are from schematic
simulation.

1 Operating point lost with the bias cell
=========================================

The first top level tied the reference diode's node to VBN through the
IBIAS port, so the VBN net of the other cells was left floating. The
operating point at tt_3v3_27 needed source stepping, the output devices
carried no current and OUT sat 1.65 V from INP. The bias cell now makes VBN
from its own 10 uA NMOS diode, fed by a PMOS mirror of VBP, and the IBIAS
diode drives only the mirrors.

2 Lower mirror in triode
========================

With the VCN diode at 2.5 um by 2 um, VCN was 1.02 V at tt_3v3_27 and the
lower cascodes held FB1 and FB2 near 0.17 V. The mirror devices (20 um by
2 um, 0.44 V overdrive) were in triode, their output conductance equalled
their transconductance, the DC gain was 78.7 dB and the systematic offset was
-15 mV. The VCN diode was narrowed to 0.8 um, which raised VCN to 1.30 V, and
the mirror was widened to lower its overdrive to about 0.2 V. The gain rose
to 95.3 dB and the offset fell to -21 uV (operating point and open-loop AC
at tt_3v3_27).

3 Tracking error over mismatch from the degeneration resistors
==============================================================

The tracking bench over the 30 mismatch samples at tt_3v3_27 gave up to
13.2 mV with 15 samples outside the 2 mV limit, while the nominal circuit
gave 1.06 mV. The error grew below 0.9 V, where only the PMOS pair conducts.
The cause was the rppd degeneration of the lower mirror, 1 um by 2 um, whose
sheet and width mismatch (1.5 % and 0.01 um in the kit's model) unbalanced
the two mirror currents by about 1 uA, which the PMOS pair's 0.18 mS alone
refers to the input. The fix took three recorded attempts after the first cut, each checked by a
signoff sim of the tracking bench over the 30 samples:

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Worst sample
     - Samples outside
   * - 1
     - first cut
     - 13.2 mV
     - 15
   * - 2
     - NMOS pair 200 um by 2 um, PMOS pair 120 um by 1.5 um (more
       transconductance per area), rppd 4 um by 8 um
     - 3.02 mV
     - 6
   * - 3
     - rppd 8 um by 32 um, mirror 160 um by 2 um, Miller capacitors 40 um
     - 2.51 mV
     - 4
   * - 4
     - upper sources 240 um by 4 um, mirror 240 um by 3 um, bias PMOS at
       L 4 um
     - 1.98 mV
     - 0

A scaling study on the first annealed point then split the variance of the
low-rail error between the groups by enlarging each one's area four times
(30 samples each). The lower mirror carried about 45 % of it, the upper
sources 25 %, the PMOS pair 20 % and the NMOS pair 15 %, and the cascodes none.
The grid floors were raised to match (mirror L 4 um, PMOS pair L 2 um,
degeneration 12 um wide), tail currents became a sizing variable, and the
sizing cost gained a matching term, the RMS tracking error of six samples
that the acceptance does not use.

4 Phase margin lost to larger input pairs
=========================================

The larger input pairs of note 3 raised the input transconductance, and the
phase margin at tt_3v3_27, level 0.5, fell from 58.8 to 45.4 degrees. The
Miller capacitors were enlarged from 31 um to 40 um sides, which gave 61.3
degrees, and the capacitor side became a sizing variable.

5 Sampled error of the function bench
=====================================

The first function bench gave 12.4 mV at tt_3v3_27. The sampling capacitor
was floating in the operating point, because the clock started in hold, so it
began 1.5 V away from the first level, and the staircase's first segment was
a ramp. The clock now starts in track, and every level is held for its whole
400 ns period. The same run then gave 1.57 mV, set by the buffer's own error
of about -1.5 mV below 0.5 V, where only the PMOS pair conducts.

6 Annealed point rejected on two mismatch samples
=================================================

A trial sizing run of 120 annealing evaluations and four trust-constr
iterations met every row at the five corners, and its refined point missed
the tracking row on samples 15 and 18 (2.15 mV and 2.00 mV), so no size was
written. This led to the matching floors and the matching term of note 3.

7 Acceptance jobs sharing a run folder
======================================

The sizing run that first wrote sizes rejected the refined point and the annealer's best
point on tracking sample 15, and one candidate on a typical-corner bench
whose figure did not belong to the point. The acceptance jobs of one
candidate had been given one run folder per corner, so two jobs running side
by side at tt_3v3_27 wrote and read the same ngspice output. Every acceptance
job now has a folder of its own. That run accepted only the starting point,
which then met every row at the five corners and over the 30 seeds.

8 Sizing run whose sizes are committed
======================================

Two later sizing runs were cut off before they ended, one of them after 33
evaluations when its machine stopped, and left no sizes. The run whose
history and sizes are committed (`make size` with 200 annealing evaluations
and five trust-constr iterations, seed 1, eight workers) took 1849 s for
the annealing (8 of the 200 evaluations failed to simulate and were costed
as misses), 130 s for the refinement (38 evaluations) and 15 s for the
acceptance. The annealer's best cost was 15.4 and the refined cost 14.1.
The refined point held at the five corners and over the 30 seeds at its
first acceptance. Its thinnest figures at acceptance were the tracking error
over mismatch, 1.94 mV against 2 mV, and the phase margin at ff_3v6_m40,
59.0 degrees against 55. Against the starting point, accepted by the run
of note 7, it has more gain (106.1 dB against 103.0 dB at its worst corner),
phase margin and PSRR, and a higher supply current (0.76 mA against 0.63 mA
at tt_3v3_27), longer worst settling (151 ns against 139 ns) and less
tracking margin over mismatch (1.94 mV against 1.60 mV). The cost charges
supply current only above its 0.75 mA target, settling at 0.01 a
nanosecond, and tracking over mismatch only through six samples apart from
the acceptance seeds, so the trade is the cost's own.
