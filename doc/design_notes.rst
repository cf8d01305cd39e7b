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

8 Sizing run of the first circuit
=================================

Two later sizing runs were cut off before they ended, one of them after 33
evaluations when its machine stopped, and left no sizes. The run whose
sizes the first circuit carried (`make size` with 200 annealing evaluations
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

9 Summing stacks in triode at the fast hot corner
=================================================

On the first circuit the tracking bench at ff_3v6_85 printed a headroom of
-60 mV (all 30 mismatch samples between -77 mV and -43 mV). The upper
cascode MC1 was in triode while only the PMOS pair conducted, from 0.2 V to
about 0.95 V, and the lower cascodes were at the edge near VDD - 0.2 V. The
loop gain at 1 Hz with the input at 0.2 V fell to about 75 dB there. VCP and
VCN came from single diodes of high gate drive (2 um by 2 um PMOS and
0.8 um by 2 um NMOS at 10 uA), whose levels follow neither the saturation
voltage nor the degeneration drop of the stacks they bias.

The bias cell now makes wide-swing levels. VBS is a degenerated copy of two
fingers of the upper source, so the upper sources carry upper_ratio times
10 uA with the same drop across their rppd. VCP is a diode at 1/120 of the
cascode's width on a copy of that drop, and VCN a diode at 1/200 of the
lower cascode's width on a copy of the mirror's drop. The diodes' extra
overdrive leaves the summing stacks between 35 mV and 81 mV out of triode
over the corners on the committed sizes. The summing_headroom and
dc_gain_rails rows keep both.

10 Slow settling tail from the PMOS tail line
=============================================

With the wide-swing levels in place, the settling bench at ss_3v0_85,
level 1, gave 329 ns and the function bench a slow tail of about 0.7 mV.
Near VDD - 0.2 V the PMOS tail enters triode, and its gate shared VBP with
the class-AB bias and the trim reference. The gate charge pulled through the
triode device kicked VBP, which then recovered with the decoupling's time
constant. Each tail now has a line of its own (VTP and VTN, each from a
10 uA diode of the tail's own length), so a kick stays on its tail. The same
run then gave 158 ns, and the function bench 0.06 mV to 0.10 mV.

11 Gain margin lost to a resonance above the bandwidth
======================================================

On the first circuit the loop gain fell to about -14 dB near 70 MHz to
100 MHz, then climbed back to -7 dB to -9 dB at 150 MHz to 210 MHz, where the
phase crossed -180 degrees (6.8 dB at ss_3v0_85, level 0.5). The output
branch's cascodes (1 um long) put the poles of FT2 and FB2 close to the
Miller loop's own, and the wide NMOS output device loaded GN. The cascodes
are now 0.5 um long and twice as wide for the same current density, the
NMOS output device is 60 um wide, and the Miller capacitors grew with the
larger PMOS pair. The loop bench now prints gm_db over every phase crossing
up to 10 GHz, and the gain_margin row holds it at every corner and level.

12 Class-AB loops unbalanced
============================

The output stage's floating pair split 17 uA and 65 uA at tt_3v3_27, and its
PMOS half cut off with OUT in the upper part of the range, because the
reference stacks did not scale with the floating devices. The reference
devices are now exact fractions of the devices they copy (MPR1 and MNR1 at
1/16 of the output devices, MPR2 and MNR2 at 1/4 of the floating devices),
which balances the floating pair to within a few microamperes at mid-supply.
The replica pair in the summing stage was not balanced by this. Its NMOS
source is the lower mirror's gate Y1, which lies some 60 mV above GN and
moves by about 70 mV with the mirror current as the input pairs hand over.
The NMOS half's current was fixed by VABN - Y1, so the PMOS half took the
whole change of the branch current. On those sizes the tracking bench at
ff_3v6_85 showed the replica's PMOS half falling from 52 uA at mid-supply to
0 uA above about 2.9 V, where only the NMOS pair conducts, and the same at
ss_3v0_85. Its NMOS half fell to 0.2 uA at ff_3v6_m40. A wider replica NMOS
(80 um) balanced it at mid-supply but went into triode at the high end of the
range at the hot corners.

The replica NMOS now takes its gate from a diode (MNX, 120 um by 0.5 um)
placed in the drain of the replica PMOS, so it mirrors the PMOS half and the
two halves split the branch current in a fixed ratio of about one to one.
VABN no longer biases the summing stage. The PMOS half still sits on VABP,
so X1 follows GP, and the two agree within 5 mV at mid-supply at
tt_3v3_27. MNX is wide because its gate-source voltage sets the drain of the
replica PMOS, whose saturation margin is least (29 mV) at ss_3v0_m40 with
the input at 0.2 V.

The output pair's PMOS half fell to 2.5 uA at ff_3v6_85 with OUT sourcing
into the 10 kOhm load near VDD - 0.2 V. There the output PMOS is in triode,
and the output NMOS, at 3.4 V drain-source, kept 216 uA, which the PMOS
must also carry. The floating NMOS (30 um by 0.5 um) worked in moderate
inversion, so taking the whole branch current moved GN too little to turn
the output NMOS down. It is now 16 um by 1 um, with MNR2 at 4 um by 1 um as
its quarter copy. The output NMOS then falls to 153 uA at that point, and
the output PMOS needs less gate drive. The longer floating NMOS also keeps
more current near the low rail.

The figures below are from `signoff sim signoff/davit_rail.toml tracking`
at the five corners, before and after both changes. The tracking bench's
headroom_mv now includes the replica PMOS, so the summing_headroom row holds
its drain room too, and its least is that device's 28.8 mV at ss_3v0_m40.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least half before
     - Least half after
     - Headroom after
   * - tt_3v3_27
     - 2.35 uA
     - 10.4 uA
     - 72.0 mV
   * - ss_3v0_m40
     - 0.35 uA
     - 13.1 uA
     - 52.0 mV
   * - ss_3v0_85
     - 0 uA
     - 11.1 uA
     - 80.8 mV
   * - ff_3v6_m40
     - 0.23 uA
     - 10.6 uA
     - 35.4 mV
   * - ff_3v6_85
     - 0 uA
     - 6.9 uA
     - 37.6 mV

The headroom at ff_3v6_85 fell from 52.2 mV to 37.6 mV, because GN now
swings lower at the high end and takes room from MD2. The output quiescent
ratio at tt_3v3_27 fell from 1.84 to 1.76.

13 Output devices near the rails with the load
==============================================

An operating point on the sizes before the sizing runs, with 160 uA into
the 10 kOhm load at 0.2 V from a rail, showed that the output PMOS leaves
saturation (Vds - Vdsat of -34 mV at tt_3v3_27 and -70 mV at
ff_3v6_85) and the NMOS by -10 mV at ff_3v6_85. The loop gain stays above
the dc_gain_rails limit and the tracking error within its row, since the
summing stage's gain carries the loop, so the buffer meets its rows there.
A wider output PMOS (240 um) lowers its Vdsat but its gate capacitance and
GP swing cost the upper stack's headroom (MC1 at -11 mV at ff_3v6_85), so
the output devices keep their widths.

14 Trim range of the centred DAC
================================

The trim DAC's unit is 49.6 nA at tt_3v3_27, and code 32 is centred by one
more unit that always sinks from FT1. The trim command of the sign-off run
on the committed sizes measured steps of 0.067 mV to 0.068 mV at
tt_3v3_27, so the 63 units reach about plus and minus 2.1 mV at the output,
against the plus and minus 6 mV of the trim plan. The DAC's current is
referred to the input through the input transconductance, which rose with
the balanced PMOS pair. The offset before trim has a standard deviation of
0.41 mV over the 30 samples, so the range covers about five standard
deviations, and no sample of the run fell outside it.

15 First sizing run of the repaired circuit
===========================================

The first `make size` run on the repaired circuit (line 1 of sizing/runs.csv,
200 annealing evaluations, five trust-constr iterations, seed 1, eight
workers) took 2628 s for the annealing, 507 s for the refinement (37
evaluations) and 55 s for the acceptance. The starting point already met
every row of the cost, the best cost was 7.14 after 50 evaluations, 6.66
after 100 and 6.61 after 200, and the rounded trust-constr result (6.66) was
accepted at its first acceptance. `signoff run signoff/davit_rail.toml` on
those sizes then missed output_quiescent_ratio (2.03 at tt_3v3_27), and an
operating point of the input pairs at 0.2 V and VDD - 0.2 V showed the
PMOS-only transconductance 18 % to 25 % below the NMOS-only one (25 PMOS
fingers against 27 NMOS fingers). Neither figure was in the cost, and the
annealer had traded the PMOS pair for bandwidth. The tracking bench now
prints the spread of the two transconductances (row input_gm_balance, at
most 20 %), and the cost charges it and the output current's spread, and
the acceptance holds both rows. Those sizes were not kept.

16 Refinement held at a grid end
================================

The second sizing run (line 2 of sizing/runs.csv) held the transconductance
balance and the output current's spread in its cost. Its annealing best
(cost 6.33, lower mirror degeneration at 16 um, the end of its grid) met
every row at the acceptance and in `signoff run signoff/davit_rail.toml`
(worst spread of the input transconductances 11.4 % at ff_3v6_85, output
current spread 1.84 at tt_3v3_27). Its refinement, though, never left the
start: five trust-constr iterations asked for the same point, and the run
made one set of differences (eight evaluations). The differences showed
cheaper points one step away (6.26 with the Miller side 0.5 um smaller).
trust-constr's interior-point method cannot step off a start that lies on a
bound kept feasible, as a two-variable test showed. The refinement now
starts a quarter step inside a grid end, and a sizing test starts it on the
ends of its grid. Those sizes were not kept.

17 Sizing run whose sizes are committed
=======================================

The third sizing run (line 3 of sizing/runs.csv, `make size` with 200
annealing evaluations and five trust-constr iterations, seed 1, eight
workers, 56 min 45 s of wall time in all) repeated the second run's annealing
exactly, as its seed and cost were the same (2813 s, best cost 6.33). The
refinement then started a quarter step inside the mirror degeneration's grid
end, made 46 evaluations in 541 s, and lowered the cost to 5.94 (upper
degeneration 27 um to 20 um, mirror degeneration 16 um to 18 um, Miller side
62.5 um to 61.5 um, zero resistor 34 um to 35 um). The rounded result held
at the five corners and over the 90 seeds at its first acceptance (50 s).
The starting point met every row of the cost, so the first point that met
every row was evaluation 1, and the best cost was 9.39 after 50 evaluations,
6.91 after 100 and 6.33 after 200.

18 Crossings of the ranges
==========================

`make crossings` ran the loop, settling, tracking, PSRR, quiescent,
start-up and open-loop benches on the schematic at the five crossings of
the ranges (doc/crossings.rst). On the committed sizes before the replica
pair was mended, every row was met there except floating_least_current,
whose least half fell to 0 uA at ss_rcbcs_3v0_85 (slow MOS with fast
passives, 3.0 V, 85 C) and to 0.1 uA to 0.5 uA at the other four, as at the
locked corners. After the repair of design note 12, every row was met at
every crossing. The least margins there are the open-loop gain with the
input at 0.2 V (86.8 dB at ff_3v0_85 against 80), the phase margin
(62.2 degrees at ff_3v0_m40, level 0.5) and the summing headroom (31.4 mV
at ff_rcwcs_3v6_m40). No crossing needed a project row of its own.

19 Trim faults and the procedure's errors
=========================================

The three trim faults were first aimed at a short trim row on three samples
(offset_after_trim_corners). A `signoff run --only faults` showed each
planted trim fault turning the row into an error (six of six runs gave no
value), because the trim procedure exits non-zero on a problem, as it
must. signoff counts only a row that goes from pass to fail as a catch, and
not an error. The trim faults are therefore caught by the procedure itself
on one sample at ss_3v0_85, which must exit non-zero and print the
message of its own check (the search that did not end next to zero, the
bit weight, the missing measurement). The short row stays, since it shows
the search and the DAC check at the largest and the least trim step.

20 Loop operating point through the transient fallback
======================================================

After the replica repair, the loop bench at tt_3v3_27, level 0.5, reached
its operating point only through ngspice's transient fallback (dynamic
gmin, true gmin and source stepping failed), and signoff notes it. The
operating point it reached is the expected one. An operating point of the
same deck gave OUT within 5 uV of INP, GP at 2.480 V, GN at 0.754 V, the
replica halves at 36.1 uA and 40.6 uA, and the output PMOS at 189 uA. Every
other run of that sign-off run and of the crossings converged directly.
This is left as a note.


21 Kit generators beside a tie ring
===================================

The first drawings of the three leaves failed the kit's DRC where the
device generators meet their own tie rings. Without the bottom gate pads
(botc 0) the gate ends came too close to the ring's implant (pSD.j for
NMOS, pSD.i for PMOS), so both gate pads stay on every device. With the
generator's gate strap (conn_gates 1) and its default gate vias, the
Metal2 strap lay 0.105 um from the source and drain stripes (M2.b); the
gates are joined on Metal3 over the generator's own gate pads instead. In
davit_summing, whose rows sit in rings drawn round a whole row, the
0.3 um hv tie rings failed the thick-oxide marker's width (TGO.f); the
script widens them inwards, since widening them outwards breaks the
N-well's enclosure of its tie (NW.e1). rsil with its default guard ring failed
EXTB.c and is drawn with guard 0. The cap_cmim generator clamps a side to
30 um unless wmax and lmax are given, and a side above 75 um (the kit's
largest single MIM, reached by the Miller fault) is drawn as abutted units
in parallel. The kit's via procedures read the box in internal units, so
davit_output switches units around each call.

22 Extracted fingers and device probes
======================================

Magic extracts every finger as a device of its own (X0, X1 and so on), and
swaps drain and source of every other finger. The tracking and noise
benches probe devices by their schematic names (the summing stacks'
Vds - Vdsat, the pairs' gm, the output and floating currents, the rppd
noise), so every run on the extraction stopped, and the locked tracking
rows with it. The finger-level netlist also made a settling run 3.2 times
slower with davit_input alone drawn (27 s against 8 s at tt_3v3_27). The
fix is davit/extract.py, which joins the fingers of each device (same
model, length, gate, bulk and pair of drain and source nets) into the
schematic's device under its schematic name, adds their widths, junction
areas and perimeters, counts them in ng, keeps every extracted capacitance
and leaves out the dummies, as LVS does. A finger that matches no device,
or a device whose fingers do not add up to its width, stops the join. The
settling run on the joined extraction of davit_input took the time of the
schematic and gave 98.45 ns, against 98.45 ns on Magic's finger netlist
and 98.55 ns on the schematic. signoff simulates the joined netlists
(library.extracted).

23 A model with one integrator and a second pole
================================================

The first model had, for each pair, a transconductance tanh-limited at its
own rise and fall currents into a Miller integrator, a second pole from the
loop bench's phase margin (f2 = ugb / tan(90 - PM)) and the slew currents
taken from the 20-80 % slope of the 1 V steps at the two rails. At
ss_3v0_85 (`python3 -m davit.model --corner ss_3v0_85`) it settled 29 %
faster than the transistors at level 0.5, and 14 % and 13 % off at the
rails. Two things were wrong. The transistors slew at 14.2 V/us rising and
13.4 V/us falling at mid-supply, hardly faster than with one pair (10.6 to
14.7 V/us), so the summing stage and not the pairs' tails limits the slew,
and the model's sum of two pair currents slewed too fast there. And each
transistor step overshoots by 5 to 13 mV after its slew, which the model did
not. The loop gain of the transistors, written out by the loop bench and
fitted from 100 kHz to 60 MHz, departs from a two-pole loop by 15 % rms and
from ft/s (1/2 + 1/2 (1 + s/p_m)^-1) by 0.7 % rms, with ft of 15.9 MHz and
the doublet's pole at 18.6 MHz and zero at 37.2 MHz (level 0.5). That is
the lower mirror, through which half of each pair's signal passes. The
second pole proper lies above 700 MHz. The model now fits this form at
each level, takes each pair's doublet from its own rail, and limits the
sum at slew currents blended by the pairs' shares of gm. Its 10 mV step at
ss_3v0_85 level 0.5 peaks at 10.289 mV against the transistors' 10.281 mV.

24 The mirror's lag in a large step
===================================

With the doublet as a linear lag, the model's overshoot after a 1 V step was
18 mV rising at ss_3v0_85 against 5 mV on the transistors, and 33 mV at
ff_3v6_m40 against 15 mV, and every settling time was 5 to 17 % long. A
mirror speeds up as its current moves away from its bias, so the lag's rate
now grows with its size, doubling at a lag of `swing`. A fixed swing of
20 mV gave 9.2 % at ss_3v0_85 but 19 % at ff_3v6_m40, so the swing is
rescaled with the slew currents until the sum of the six overshoots is the
transistors'. It comes out at 160 to 350 mV. A separate swing for each
direction, matched to each direction's overshoots, made the worst
agreement 17.7 % at ss_3v0_85 and 13.8 % at ff_3v6_m40, against 14.7 % and
3.4 % with one swing, and was dropped.

The settling time is the last exit from a 1 mV band, so a late bump of
1.3 mV on the transistors against 0.7 mV on the model moves the figure by
15 ns (ff_3v6_85, level 0.5, falling). Such bumps set the worst agreement at
ss_3v0_85 and ff_3v6_85, where the 10 % aim is not met.

25 A stale model that ngspice accepted
======================================

A run of the model bench after the Verilog-A source had gained parameters
but before it was compiled again gave figures from the old model: ngspice
prints "unrecognized parameter ... - ignored" for a .model parameter the
compiled model lacks and goes on. The project's ngspice runner now fails on
that line, the benches depend on `make model`, and a test feeds the
compiled model a parameter it does not have.

26 The Miller fault's loop
==========================

With the Miller capacitors at twice their side the unity-gain frequency
falls to 2 to 4 MHz at ss_3v0_85, while the mirror's doublet stays near
20 MHz, so the loop fit up to four times the unity-gain frequency departed
by 5.6 % rms from the model's form, and a first bound of 5 % stopped the
bench (`python3 -m davit.model --corner ss_3v0_85` on a copy with the
patch), which signoff does not count as a catch. The bound is now 10 %,
well above the 0.9 % to 2.2 % of the sound circuit in the CI run of the
README's results, and the faulty circuit gives a model settling time of
724 ns against 756 ns on its transistors.

27 The ripple shift's first averages
====================================

The first ripple bench took each window's mean with ngspice's own
`meas ... avg` and a 1 ns step limit. At typical, mid-supply, the 50 MHz
shifts then depended on the run's settings by up to 60 uV, a fifth of the
limit, and the two halves of one window differed by 12 uV where the output
settles within 0.3 us. Two causes. The measure's average takes a window's
end from the point nearest it, and at 50 MHz the output is still tens of
millivolts from its mean a few nanoseconds after an edge, so the end moved
the mean by about 10 uV; an average of the output interpolated onto a
0.1 ns grid was off by as much. And with 1 ns steps the output's spikes at
the edges were integrated coarsely. The bench now adds the trapezoids of
the simulated points between two edges, which are breakpoints of the run,
so that the points tile each window; and it limits the step to 0.25 ns.
From there to a 0.1 ns step the 50 MHz shifts moved by 5 and 6 uV, and the
halves of every window agree to well under 0.1 uV at each corner.

28 Where the output moves under ripple
======================================

The row is met at every corner with the circuit as it is, so nothing was
mended; the worst shift is 0.19 mV, with the input at VDD - 0.2 V and the
ripple on the ground pin (ripple bench at the five corners, section 2 of
the README). The output's own ripple is larger than the supply's: 140 to
150 mV peak to peak at 10 MHz for a 100 mV square. Read from the bench's
waveform at tt_3v3_27, mid-supply: at a VDD edge the output PMOS's gate GP
lags VDD by about a nanosecond, so that device's source-gate voltage
changes by most of the edge, while the upper summing nodes FT1 and FT2
follow VDD at once, and FT2 is tied to OUT by a Miller capacitor. The
output moves by up to 70 mV and returns to within a millivolt of its mean
in about 40 ns. Which of these paths carries how much was not separated.
The row holds the mean; a sample taken within 40 ns of a supply edge also
carries the edge itself, so the ADC's switching should be kept away from
the sampling instant.

29 Output noise from the cascode bias lines
===========================================

The output noise stretch row (60 uV, 1 Hz to 100 MHz) was missed at
ss_3v0_85 and ff_3v6_85, with 67.5 uV at ff_3v6_85. The noise bench's
block shares (davit/noise.py, run by hand at ff_3v6_85) put 27 % of the
power in the bias generator, 46 % in the summing stage, 18 % in the input
pairs and 8 % in the output stage, and 80 % of it above 10 MHz, where the
loop no longer holds the output. Within the bias generator the largest
sources were the devices that make the cascode lines VCP and VCN: the
10 uA current sources MN2 and MP3 and the diodes MPC and MNC. Each line was
held by its diode alone, some tens of kOhm, with its 1.4 pF cap_cmim, a
pole near 2.5 MHz, so the diodes' noise reached the cascode gates across
the band where the output noise is made. Each line is now fed from its
diode through a 500 kOhm rhigh (0.5 um by 170 um), which with the same cap
puts the pole near 0.24 MHz; no DC current flows in it. By hand at
ff_3v6_85 the bias share fell from 35.2 to 15.7 uV and the output noise to
59.7 uV, and at ss_3v0_85 from 63.1 to 56.6 uV (500 kOhm as an ideal
resistor). 200 kOhm gave 60.0 uV at ff_3v6_85, and filtering VBS as well
took off only another 0.1 uV. The start-up time at ss_3v0_m40 grew from
0.74 to 1.9 us (limit 20 us); the ripple shift at ff_3v6_m40 stayed at
0.185 mV and the gain margin at ss_3v0_85 at 14.4 dB. What remains is
mostly the summing stage's output-side cascodes MC2 and MD2 (12.5 % of
the power each), whose sources carry the Miller capacitors, so their noise
reaches the output directly above the loop's bandwidth.

30 A junction in the extracted netlist
======================================

The n-well of the input PMOS pair, on the tail node TP, gets no capacitance
to substrate from Magic. A first join wrote it as an instance of the kit's
own junction subcircuit (ddnwpsub in the diode library, which the kit's
corner files load), and signoff refused the netlist (ddnwpsub is not
defined, for signoff); a diode element with the kit's junction figures
restated was refused as no kit device, resistor or capacitor. signoff
accepts only those in an extraction, so the well is a capacitor, taken from
the kit's figures at 1 V of reverse bias, about the least that TP sees,
where the junction's capacitance is largest: 127 fF for the pair's well of
62.2 um by 23.9 um, against 191 fF at zero bias and 95 fF at 3 V. The
capacitance does not follow TP as the input moves.

31 Gate area counted twice by the extraction
============================================

The kit's Magic deck gives poly an area capacitance to substrate
(defaultareacap allpoly active 87.433 aF/um2), and its allpoly alias holds
the FET types, so every gate's area is extracted as a capacitance from the
gate's net to substrate as well as being held by the transistor models. The
join prints the share (`make extract`, after the crossed mirror): 245 fF of
806 fF (30.4 %) in davit_input, 697 fF of 1646 fF (42.3 %) in
davit_summing and 19 fF of 255 fF (7.5 %) in davit_output. Most of it lies
on gate nets that a bias line or an input holds: the upper sources' VBS,
the mirror's Y1 and the pairs' INP and INN. The extraction is left as it
is, since it errs on the pessimistic side, and signoff/pending says so.

32 The model's falling step at the upper rail
=============================================

With the crossed mirror and the floorplan's wire loads, the model bench of
the first CI run of this circuit gave 16.1 % at ss_3v0_85 against the
specification's 15 %, on the falling step at VDD - 0.2 V: 121.8 ns on the
model against 104.9 ns on the transistors. The transistors' falling
overshoot there had doubled to 27 mV; by hand, putting back the earlier
estimates of the loads on FT1 to FB2, or on VABP and VABN, took it back to
15 and 16 mV, and the bias lines' filters made no difference. The model
could not follow that step for a second reason: both pairs conduct through
it, as they do through the falling step at mid-supply, so the two steps
share the same blend of slew currents in the model, while the transistors
fall at 15.3 V/us at the upper rail and 12.9 V/us at mid-supply. The
calibration raised fall_n to no effect, and the overshoot match drove the
swing to 1.15 V, which slowed every step. Three attempts were run at
ss_3v0_85 and ff_3v6_85 with `python3 -m davit.model --corner C`:

* sixteen calibration runs in place of eight: 15.8 % at ss_3v0_85;
* the swing matched to the geometric mean of the steps' overshoot ratios
  rather than to their sum: 15.1 % at ss_3v0_85 with eight runs, 14.7 %
  with sixteen, and 15.1 % at ff_3v6_85;
* a falling current that grows with the output level,
  exp(tilt_fall (OUT - VDD/2)/VDD), set by the falling step at the upper
  rail in place of fall_n: the model's falling trajectories at that step
  lie within a few millivolts of the transistors' down to the band, and the
  worst agreement over the five corners is 14.9 %, at ff_3v6_85, where a
  2 mV rebound of the transistors near 90 ns, which the model does not
  have, sets the settling time.

The third is kept. Its first build gave no operating point at all, since
the level divided by V(VDD, VSS), which is zero where ngspice starts its
iterations; the divisor is now sqrt(V(VDD, VSS)^2 + 0.01).

tilt_fall was taken out again once the gate snubbers were placed (notes 33 and 36).

33 Ringing and lock after large steps
=====================================

The slewing bench (1 ns edges through 1 kOhm onto 5 pF, trim at mid-code,
step limit 0.1 ns) on the landed circuit at tt_3v3_27, extracted core,
gave a travel ratio of 179 and a hold of 951 mV: the 2 V fall about
mid-supply (2.65 V to 0.65 V) locked into an oscillation of about 0.7 V
peak to peak near 170 MHz that lasted until the next step, and ten cycles
of 3 mA at 200 MHz into OUT at rest at mid-supply left 1067 mV peak to peak
that never decayed. The margins at rest (62 deg at INN) were met at the same
operating point.

The loop that rings is the output stage's local loop, OUT through C1 and
RZ1 (C2 and RZ2) into FT2 (FB2), through the cascode MC2 (MD2) to GP (GN)
and through MPO (MNO) back to OUT. Its return ratio was taken at the output
devices' common drain, with the drains split from OUT in a copy of the
extracted netlist and Tian's probe in the break, INN held at DC, and the
operating point frozen in the slew: OUT, GP and GN held at DC only (1 kH
inductors) at the values of a 2 V step's transient, and each Miller
capacitor's current (91 to 105 uA) supplied by a source. At tt_3v3_27:

.. list-table::
   :header-rows: 1

   * - State
     - Landed circuit
     - With the gate snubbers (drawn, extracted)
   * - At rest, OUT at 0.65 V and 2.65 V
     - 13.7 and 11.1 deg at 256 and 260 MHz
     - 56.8 and 51.8 deg at 196 and 205 MHz
   * - 2 V fall, OUT at 1.99, 1.66 and 1.01 V
     - 0.3, -1.6 and -3.0 deg at 247 to 270 MHz
     - 44.5, 42.3 and 41.1 deg at 189 to 211 MHz
   * - 2 V rise, OUT at 1.23, 1.69 and 2.14 V
     - 10.8, 10.7 and 10.4 deg at 245 to 250 MHz
     - 55.2, 54.6 and 53.6 deg at 185 to 192 MHz

The local loop had little margin even at rest, and lost the rest in a fall,
where MC2 and MD2 drop from 75 to 105 uA at rest to 19 to 33 uA, since the
input pair's whole tail current and the Miller current leave the cascodes
that little. Its crossing near 250 MHz sits between two integrators, the
load on OUT and the gate capacitance at GP and GN, and the only damping is
the cascodes' 1/gm in series with RZ1 and RZ2. In transient, a pulse of
100 uA for 0.9 ns into OUT 40 ns into the same fall grew from 48 mV to
1.34 V peak to peak in the difference against the run without it over the
next 110 ns on the landed circuit, and decayed from 13.9 mV to 0.07 mV
within 10 ns on the mended one (by hand, at a 0.05 ns step).

More cascode current was tried first, by hand at tt_3v3_27 with ideal
sources of 40 uA into FT2 and out of FB2: the 2 V fall's travel rose to 77
and the kick at mid-supply locked as well, since the extra current also
raises the output devices' current and their gm. A plain 1 pF from GP and
GN to the rails gave a travel of 1.34, and RZ1 and RZ2 shorted gave 1.44.
The repair is a series RC from GP to VDD and from GN to VSS (RSP, CSP, RSN,
CSN: 4 kOhm rppd and 1 pF MIM each), whose conductance above 40 MHz damps
the loop at its crossing. Values from 2 to 8 kOhm and 0.5 to 1 pF all
brought the 2 V fall below a travel of 1.08 at ss_3v0_85 and ff_3v6_m40
(by hand, ideal elements on the landed extraction). The capacitor also
slows the output stage inside the main loop, so it costs phase margin,
most at ff_3v6_m40, mid-supply: by hand on the drawn core's extraction with
the elements' values edited, 62.1 deg without the snubbers, 56.6 deg with
1 pF, 59.1 deg with 0.5 pF and 60.0 deg with 0.35 pF at 4 kOhm, and
59.4 deg with 8 kOhm and 0.5 pF. The least |1 + T| of the local loop (row
local_margin) at ff_3v6_m40 and ss_3v0_85 was 0.687 and 0.707 with 1 pF,
0.665 and 0.687 with 0.5 pF, 0.637 and 0.662 with 0.35 pF, and 0.480 and
0.489 with 8 kOhm and 0.5 pF. The 0.5 pF capacitors were drawn and run
through CI: every row was met but model_agreement, at 18.0 % at ff_3v6_85
and 15.3 % at ss_3v0_85, where the transistors' rises at 0.2 V and
mid-supply settle in 91 ns against the model's 107 ns (the model bench's
transistor runs at a 0.5 ns step gave 17.8 % and 15.2 %). Drawn at 0.7 pF,
the phase margin was 58.0 deg and the model bench gave 16.2 % and 15.4 %
at the same corners (by hand). The capacitors stay at 1 pF, where the
model's agreement is 10.6 % at its worst and the phase margin 56.6 deg,
1.6 deg above the limit, at ff_3v6_m40.

Cost, from the CI run of the README's results against the previous CI run:
the worst phase margin is 56.6 deg at ff_3v6_m40 (62.3 deg before), the
worst gain margin 25.8 dB (13.6 dB before), the worst 1 V settling time
161.6 ns at ss_3v0_85 (159.2 ns before), the quiescent current 0.641 mA,
unchanged, and the output noise at ff_3v6_85 65.7 uV (59.5 uV before,
note 37). The output leaf keeps its 126.4 um by 121.1 um outline, since the
two capacitors and resistors fill the free corner below C2. In the same run
the slewing bench gives a travel ratio of at most 1.115 (ff_3v6_m40), a
hold of at most 0.092 mV (ss_3v0_85, the 1 V fall from VDD - 0.2 V) and a
kick of at most 0.0079 mV over the five corners, and local_margin is
0.687 at its worst.

With the snubbers left out again (tests/faults/gate_snubber_removed.patch,
applied by hand to a clone and run through the slewing and local benches at
tt_3v3_27), all four rows are missed: a travel ratio of 181, a hold of
951 mV, a kick of 1068 mV and a least |1 + T| of 0.022. In CI the same
patch is the fault fault_gate_snubber_removed, caught by local_margin,
whose bench takes under a minute for the five corners where the slewing
bench takes about twelve core-minutes.

With the settling and function benches' step halved from 1 ns to 0.5 ns at
tt_3v3_27 (by hand, each run folder of a signoff sim with its tran step
edited), the six settling times moved by at most 0.8 % (the rise at
mid-supply, 110.3 ns to 109.4 ns), the row's figure (140.9 ns, the rise at
VDD - 0.2 V) by 0.01 %, and the function error by 0.01 % (0.05892 mV); a
quarter of the step moved the fall at 0.2 V by 0.03 % more. The small
step's overshoot, which no row holds, read 0.15 to 0.2 points high at 1 ns. The
check was run at tt_3v3_27 only. A settling time whose overshoot peaks
within a few per cent of the 1 mV band can move by a ring period with the
step: on the 0.5 pF circuit the fall at mid-supply moved from 109.9 ns to
98.3 ns (0.999 mV against 0.966 mV at its peak), and 0.25 ns agreed with
0.5 ns. The model bench's own transistor runs keep their 1 ns step.

34 The snubbers' first drawing
==============================

The first drawing stacked two square 1 pF capacitors (25.8 um sides) under
C2. The upper one's frame reached within 0.3 um of C2's, so their Metal5
bottom plates merged, which joined SP to C2's plate (lvs) and broke MIM.b
and TM1.b (drc); its VDD tap lay above its top plate, and the rppd bodies
had no EXTBlock, so the kit's LVS saw no resistor. The capacitors are now
32 um by 20.8 um, of the same area, the taps lie inside each plate with a
Metal3 spur from the rail, and the top cell carries the rppd bodies as an
EXTBlock mask hint, as in davit_summing.

35 Holds too short for the full-range steps
===========================================

With every step held 400 ns, the mended circuit missed slewing_hold by
large factors on its full-range steps (32 mV at tt_3v3_27, 54 mV at
ss_3v0_85): a 2.9 V step slews for about 200 ns and approaches the rail
slowly, so the last 200 ns of its hold still held the end of its settling.
The full-range and 2 V steps are held 600 ns, which the row allows, and the
1 V steps keep 400 ns.

36 The model after the gate snubbers
====================================

The gate snubbers damp the output stage's loop, so the large falls no longer
ring, and the model was fitted again on that circuit at the five corners.
Every variant below was fitted to the same transistor runs, those of
`signoff sim signoff/davit_rail.toml model --corner C --samples 0 -j 1`.
The fit of note 32 gave a worst agreement of 11.7 %, with tilt_fall from
0.48 to 0.55 and a swing from 171 to 266 mV. The transistors still fall
faster at VDD - 0.2 V than at mid-supply (17.7 against 15.1 V/us at
tt_3v3_27), and they overshoot by up to 33 mV after the 1 V steps.

The variants are listed below with their worst agreement over the five
corners. A swing "updated once" is matched to the overshoot in the first
calibration run only, and a fixed swing is the value that the calibration
gave at tt_3v3_27.

.. list-table::
   :header-rows: 1

   * - Variant
     - tilt_fall
     - fall_n
     - swing
     - Worst agreement
   * - A
     - fitted
     - transistors' slope
     - calibrated
     - 11.7 % at ss_3v0_85
   * - B
     - 0
     - rescaled at VDD - 0.2 V
     - calibrated
     - 12.7 % at ss_3v0_m40
   * - B2
     - 0
     - transistors' slope
     - calibrated
     - 10.6 % at ff_3v6_m40
   * - B3
     - 0
     - rescaled, both_fall held at 0
     - calibrated
     - 15.1 % at ss_3v0_m40
   * - C
     - fitted
     - transistors' slope
     - 50 mV
     - 21.2 % at ff_3v6_85
   * - C2
     - fitted
     - transistors' slope
     - updated once
     - 17.5 % at tt_3v3_27
   * - D
     - 0
     - transistors' slope
     - 50 mV
     - 17.2 % at ss_3v0_85
   * - D2
     - 0
     - transistors' slope
     - updated once
     - 17.0 % at ff_3v6_85
   * - E
     - fitted
     - transistors' slope
     - 218 mV at every corner
     - 11.8 % at ss_3v0_85
   * - E2
     - 0
     - transistors' slope
     - 227 mV at every corner
     - 11.1 % at ff_3v6_m40

B2 is kept, so tilt_fall is gone. Without it the falling steps at
VDD - 0.2 V and at mid-supply see the same blend of slew currents, because
both pairs conduct through both, and rescaling fall_n on the upper step has
no fixed point: in B, fall_n rose from 28 to 41 to 57 uA at tt_3v3_27 over
8, 16 and 24 calibration runs while fall_p and both_fall fell to make up for
it. fall_n therefore keeps the transistors' slope at VDD - 0.2 V. The
model's falling slew on that step is then 13 to 18 % short of the
transistors', which costs ff_3v6_m40 the aim of 10 %. With tilt_fall the
slews agree, but ss_3v0_85 loses more, at 11.7 %, because the transistors
rebound by about 1 mV near 120 ns after that edge and the model does not.

The swing calibration is kept. Left at 50 mV or updated once, the
agreement misses 15 %. One swing for every corner also meets 15 % (E2),
but it would have to be fitted again whenever the circuit changes, and at
150 mV ff_3v6_85 already reaches 18.4 %.

The model's offset at mid-supply was the gm-weighted blend of vos_n and
vos_p, and its finite gain moved the offsets at the rails as well. vos_both
is now added to both pairs' offsets, weighted by the product of their
turn-on weights, and the three offsets are solved from one model run so
that the model gives the transistors' offset at 0.2 V, mid-supply and
VDD - 0.2 V. vos_both is 13.6 to 30.1 uV over the five corners, and vos_n
and vos_p move by 5 to 7 uV from the sweep's values at the rails to make
up for the model's own gain. The offsets at tt_3v3_27 are given below.

.. list-table::
   :header-rows: 1

   * - Input
     - Transistors
     - Model of note 32
     - Model with vos_both
   * - 0.2 V
     - -44.17 uV
     - -37.98 uV
     - -44.17 uV
   * - 1.65 V
     - -5.05 uV
     - -22.70 uV
     - -5.05 uV
   * - 3.1 V
     - -2.73 uV
     - -8.37 uV
     - -2.73 uV

37 Output noise after the gate snubbers
=======================================

The CI run of the README's results missed the output noise stretch row
(60 uV) at ss_3v0_85 (61.0 uV) and ff_3v6_85 (65.7 uV); before the gate
snubbers it gave 59.5 uV at ff_3v6_85. By block at ff_3v6_85, the output
stage's share rose from 18.2 to 27.3 uV and every other block's by 5 to
8 %. Each 4 kOhm rppd puts a thermal noise current of 2 pA/rtHz into its
gate above the snubber's 40 MHz corner, and the slower output stage gives
the noise above 10 MHz, where 80 % of the power lay (note 29), more gain.
The row is listed in signoff/pending with these figures, as a comment line, since signoff takes no pending row for a row that gates nothing. A larger resistor
would lower the rppd's own noise but at 8 kOhm the local loop's least
|1 + T| fell below 0.5 with 0.5 pF (note 33), and no other value was run
through the noise bench.

38 CI over its two-core time
============================

With the slewing and local-loop benches, `.ci/run` took 45 min 58 s held to
two cores and 16 min 50 s with eight, against the 30 minutes that CI may
take on the smallest machine; before them it took 25 min 26 s and
10 min 42 s. In the two-core run the buffer's rows took 37.3 minutes and
its planted faults 5.7. The rows' runs add up to 73 core-minutes, read from
the run folders' times: the trim procedure 19, the ripple bench 15, the
slewing bench 12, the tracking bench over mismatch 10, the model bench 5,
and the rest 12. The slewing bench's rest before its first step and after
each of its ramps were halved (400 to 200 ns and 200 to 100 ns), which
saves about 10 % of it; its holds are at the least that its rows allow
(400 ns) for the 1 V steps and at the least that the slow corners need
(600 ns) for the full-range and 2 V steps (note 35). The remaining excess,
about 16 minutes, is not mended: it needs the trim procedure and the
ripple bench to run in fewer simulations, which was not attempted. The
item stands in signoff/pending.

The loop bench's turn-off sweeps (note 39) add twelve runs of about 70 s.
With them `.ci/run` took 56 min 50 s held to two cores and 20 min 36 s
with eight, and the rows' runs add up to about 91 core-minutes (trim 21,
ripple 17, loop 15, slewing 13, tracking 10), read from the file times of
the two-core run's folders.

39 Phase margin through the PMOS pair's turn-off
================================================

The phase_margin row runs the loop bench at 0.2 V, mid-supply and
VDD - 0.2 V only. Swept in 50 mV steps from 0.3 V to 1.1 V off each rail
(the loop bench with sweep=1, rows phase_margin_turnoff and
phase_margin_turnoff_3v0), the landed circuit gave the least margins
below, by `signoff sim signoff/davit_rail.toml loop -j 4 --samples 0` on
the extracted leaves.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower sweep
     - Upper sweep
     - Mid-supply
   * - tt_3v3_27
     - 62.45 deg at 0.80 V
     - 60.67 deg at 2.45 V
     - 62.43 deg
   * - ss_3v0_m40
     - 62.62 deg at 0.90 V
     - 60.89 deg at 2.05 V
     - 62.65 deg
   * - ss_3v0_85
     - 66.92 deg at 0.85 V
     - 65.24 deg at 2.20 V
     - 66.93 deg
   * - ff_3v6_m40
     - 56.60 deg at 0.80 V
     - 54.68 deg at 2.75 V
     - 56.63 deg
   * - ff_3v6_85
     - 60.74 deg at 0.70 V
     - 58.95 deg at 2.90 V
     - 60.74 deg
   * - ff_3v6_m40 at 3.0 V
     - 56.28 deg at 0.80 V
     - 54.48 deg at 2.15 V
     - 56.44 deg

The upper dip lies where the PMOS pair's tail XMPT leaves saturation. At
ff_3v6_m40 with the input at 2.75 V its Vds is 0.154 V against a Vdsat of
0.238 V, it carries 82.9 uA of its 97.0 uA, and its output conductance is
271 uS against 0.34 uS at mid-supply, while the unity-gain frequency is
still 20.7 MHz against 21.4 MHz. The least gain margin over the same
sweeps is 25.7 dB (ff_3v6_85), far above its 10 dB.

The mechanism was confirmed on copies of the ff_3v6_m40 run folder with
the netlist edited and the input stepped in one ngspice run (by hand, same
loop-gain formula). With XMPT's drain fed to TP through 1 kH and held to
VDD by 1 F, so that the tail keeps its DC current and admits no signal
current, the margin at 2.75 V rose from 54.68 to 56.94 deg, and the dip
was gone. Without the n-well capacitance of TP it moved by 0.05 deg. With
the lower mirror MM1 and MM2 at a quarter of their area (180 um by 2 um)
the dip shrank to 0.4 deg, and the margin at mid-supply rose from 56.6 to
65.1 deg. So the tail's triode conductance lets the input's common mode
(half the loop signal, since INN is OUT) move the PMOS pair's current,
which enters FB1 and FB2 equally, and the lower mirror returns the FB1 half
to FB2 only with its own lag, so part of it reaches GN near the
unity-gain frequency. The NMOS pair's current enters FT1 and FT2, whose
path to the mirror is the same, and its tail leaves saturation near 0.8 V
with a dip of about 0.4 deg.

Neither link can be removed outright. The pair must lose its current as the
input nears VDD, so its current follows the common mode somewhere in the
turn-off. A current switch from TP into FB1 and FB2 would hold the total
into the folding nodes, but the two halves of the switch then carry the
whole tail at VDD - 0.2 V, and their mismatch adds an offset there that the
trim at mid-supply does not see, while the tracking row at the trimmed code
was within 0.12 mV of its limit on the landed circuit's draws. A smaller
lower mirror is ruled out by the same row, since the mirror carries the
largest share of the tracking error over mismatch (note 3). The repair is
at the tail: narrower fingers raise its Vdsat, so that it leaves saturation
over a wider range of input and its conductance in triode grows more
slowly. The bias diode keeps the ratio of nine. The least phase margins
through the upper sweep, by hand on the drawn and extracted leaves with the
fingers changed in the schematic, are given below, with the model's worst
agreement over the five corners (model bench with the swings of note 40),
all without the VTP capacitor that follows.

.. list-table::
   :header-rows: 1

   * - Tail fingers
     - ff_3v6_m40
     - ff_3v6_m40 at 3.0 V
     - Model agreement
   * - 20 um (landed)
     - 54.68 deg
     - 54.48 deg
     - 10.6 % (ff_3v6_m40, one swing)
   * - 6 um
     - not run
     - 55.46 deg
     - 11.2 % (ss_3v0_m40)
   * - 5 um (kept)
     - 55.77 deg
     - 55.58 deg
     - 10.9 % (tt_3v3_27)
   * - 4 um
     - not run
     - 55.73 deg
     - not run
   * - 3.5 um
     - 55.99 deg
     - 55.81 deg
     - 14.9 % (ss_3v0_m40)

The margin at mid-supply is 56.7 deg at ff_3v6_m40 (56.4 deg at 3.0 V), so
the dip that is left is about 0.8 deg. Narrower fingers take the tail out
of saturation nearer mid-supply at 3.0 V, where with 3.5 um fingers it kept
only 168 mV of Vds - Vdsat at mid-supply at ss_3v0_m40 and the falling step
at VDD - 0.2 V settled 12.5 ns later on the transistors (126.8 ns), since
the tail then limits the PMOS pair's slew current near the top. The 5 um
fingers are the kept balance between the two. With them XMPT keeps 247 mV
(ss_3v0_m40) to 683 mV (ff_3v6_85) of Vds - Vdsat at mid-supply over the
five corners and 92 to 96 uA, about 1 % less than before (operating points
by hand on the extracted leaves). The lower sweep is unchanged (56.7 deg at
0.8 V at ff_3v6_m40), and the least gain margin through either sweep is
26.0 dB. The shorter input leaf (6055 um2 against 7330 um2) also shortens
the VTP route from 239 um to 224 um.

The CI run of the 5 um tail met every row, but the ripple bench's shift at
0.2 V rose at every corner it runs (0.112 to 0.160 mV at tt_3v3_27, on VDD
at 10 MHz), and at mid-supply as well. VTP had no capacitor, so its only
coupling to VDD was the gate capacitance of the tail and its diode, now a
quarter of what it was, against 32 fF of wire load to VSS, and a supply
edge moved the tail's Vsg. A 30 um cap_cmim from VTP to VDD (DTP, 1.4 pF)
brought that shift to 0.075 mV, and raised the least phase margin of the
upper sweep by 0.15 deg (55.92 deg at ff_3v6_m40, 55.73 deg at 3.0 V), by
hand and again in the CI run of the README. The settling bench at ss_3v0_85
gave 165.2 ns with it against 165.7 ns without, so the capacitor's recovery
after the tail's kicks near VDD (note 10) costs nothing that shows.

In the same CI run the local loop's least \|1 + T\| at ss_3v0_m40 is 0.632,
in the frozen fall at GN, against 0.746 at rest before. The landed circuit
gave 0.806 in that state and 1.38 at GP (by hand), so the frozen fall is a
different operating point with the narrower tail; its cause was not traced.
The row holds 0.5.

40 The model's overshoot by direction
=====================================

With the narrower PMOS tail of note 39 the model bench missed its 15 % at
tt_3v3_27 (18.6 % with 3.5 um and with 5 um fingers), on the rise at 0.2 V:
the transistors settled in 96.5 ns against the model's 114.5 ns. Both ring
after the slew. The transistors' undershoot reached -0.967 mV of the 1 mV
band, while before the change it reached -0.999 mV and left the band once
more, so their settling time had been 107.8 ns. The model's undershoot,
-1.08 mV, followed from an overshoot of 17.5 mV against the transistors'
13.9 mV, while after the falls it overshot 17.8 mV against 20.7 to 23.0 mV.
One swing fitted to the sum of both directions cannot give both.

The mirror swing is now two parameters. swing_rise acts where a mirror
half's lag is positive, as its drive falls back at the end of a rise, and
swing_fall where it is negative, and each is rescaled by the ratio of the
transistors' overshoots to the model's in its own direction. With the 5 um
tail the worst agreement over the five corners is 10.9 % by hand, and
10.1 % with the VTP capacitor in the CI run of the README, both at
tt_3v3_27 on the rise at mid-supply. With the swing of each direction assigned to
the other, the calibration diverged (swing_fall to 63 V).
