# Davit-rail

Davit-rail is a rail-to-rail input, class-AB output unity-gain buffer with a
6-bit production offset trim, built as analog IP for IHP SG13G2 from sg13_hv
MOS only. It drives the 5 pF sampling capacitor of an image sensor's column
ADC from 0.2 V to VDD - 0.2 V, on a 3.0 V to 3.6 V supply from -40 C to 85 C.
Its offset is trimmed to within 0.4 mV while it rejects supply ripple.

## 1 Design

Complementary NMOS and PMOS input pairs feed a folded-cascode summing stage
whose lower half is a cascoded mirror degenerated with rppd. The summing
stage drives a Monticelli floating class-AB control and the output
transistors, compensated by two Miller capacitors from OUT to the sources of
the output branch's cascodes. A cascode bias generator is fed from a 10 uA
bench current, and a binary-weighted current DAC steers up to 63 units of
about 43 nA between the two upper summing nodes.

```
              +----------------+  FT1,FT2 +------------------+  GP  +------------------+
  INP ------->|  davit_input   |--------->|  davit_summing   |----->|  davit_output    |---+--> OUT
  INN ------->|  NMOS and PMOS |  FB1,FB2 |  folded cascode, |  GN  |  Monticelli AB,  |   |
              |  pairs, tails  |--------->|  lower mirror    |----->|  Miller caps     |   |
              +----------------+          +------------------+      +------------------+   |
                     ^                        ^        ^  FT2,FB2 (Miller) ^                 |
  IBIAS ---->+---------------+  VBP VCP VCN VBN                            |            5 pF, 10 kOhm
             |  davit_bias   |-------------+-----------------------------+
             +---------------+  VBT
  T5..T0 --->+---------------+             FT1, FT2
             |  davit_trim   |-------------------------> upper summing nodes
             +---------------+
```

The five leaf cells are xschem schematics in xschem/. The top level,
spice/davit_rail.spice, joins them and carries the wire loads of the nets
between them. Every node of a leaf cell carries an estimated wire load
(cap_cpara).

The pins of davit_rail are listed below.

| Pin      | Direction | Function                                           |
|----------|-----------|----------------------------------------------------|
| VDD, VSS | supply    | 3.0 V to 3.6 V, ground                             |
| INP      | input     | non-inverting input                                |
| INN      | input     | inverting input, joined to OUT for unity gain      |
| OUT      | output    | 5 pF sampling capacitor, 10 kOhm to mid-supply     |
| IBIAS    | input     | 10 uA reference current pushed in from VDD         |
| T5 to T0 | input     | trim code, static levels, T5 the MSB, 32 mid-code  |

## 2 Results

The table is spec/table.md of `signoff run signoff/davit_rail.toml`
(signoff 1.6c), run on 2026-12-25 on the committed sizes of the sizing run in
Davit-rail design notes, note 8. Figures come from schematic simulation with estimated
wire loads; nothing is drawn or extracted yet. Worst is over the five corners
(typical, slow and fast at 3.0 V and 3.6 V, -40 C and 85 C), the levels and
ramps of each row, and the 30 mismatch samples where a row has them. The run
ended SIGNOFF OPEN: every row is met on the schematic except the model
agreement row, which stands in signoff/pending because the Verilog-A model is
not built yet. The area rows wait for the drawn core. The last four rows are
the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampled error onto 5 pF, staircase of 1 V steps, trim at mid-code | at most 3.4 | 0.12233 | mV | tt_3v3_27 | 0.12233 | 0.12233 | met on the schematic |
| Sampled error onto 5 pF at every corner | at most 3.4 | 0.22908 | mV | ff_3v6_85 | 0.059271 | 0.22908 | met on the schematic |
| Open-loop DC gain, output at mid-supply, 5 pF | at least 80 | 106.13 | dB | ff_3v6_85 | 106.13 | 117.07 | met on the schematic |
| Phase margin as a unity-gain buffer, 5 pF | at least 55 | 58.953 | deg | ff_3v6_m40 level=0.5 | 58.953 | 81.823 | met on the schematic |
| PSRR from VDD at 100 kHz, unity gain | at least 36 | 51.393 | dB | ss_3v0_85 | 51.393 | 55.928 | met on the schematic |
| PSRR from ground at 100 kHz, unity gain | at least 36 | 50.832 | dB | ss_3v0_85 | 50.832 | 54.942 | met on the schematic |
| Offset magnitude after trim, unity gain at mid-supply | at most 0.4 | 0.05616 | mV | tt_3v3_27 sample 30 | 0.0023473 | 0.05616 | met on the schematic |
| Tracking error from 0.2 V to VDD - 0.2 V against mid-supply, 10 kOhm | at most 2 | 0.16328 | mV | ff_3v6_85 | 0.022928 | 0.16328 | met on the schematic |
| Tracking error over mismatch, trim at mid-code | at most 2 | 1.9437 | mV | tt_3v3_27 sample 15 | 0.12279 | 1.9437 | met on the schematic |
| Settling of a 1 V step to 0.1%, both directions, 5 pF | at most 300 | 151.21 | ns | ss_3v0_85 level=1 | 77.376 | 151.21 | met on the schematic |
| Quiescent supply current, unloaded, trim at mid-code | at most 0.9 | 0.76158 | mA | tt_3v3_27 | 0.76158 | 0.76158 | met on the schematic |
| Start-up after the supply ramp, output within 1 mV of final | at most 20 | 0.15118 | us | ff_3v6_m40 ramp_us=1 | 0 | 0.15118 | met on the schematic |
| Verilog-A model against transistors, 1 V step settling time | at most 15 |  | % |  |  |  | not measured |
| PSRR from VDD at 1 MHz, unity gain | at least 20 | 31.361 | dB | ss_3v0_85 | 31.361 | 35.925 | met on the schematic (stretch) |
| PSRR from ground at 1 MHz, unity gain | at least 20 | 30.827 | dB | ss_3v0_85 | 30.827 | 34.929 | met on the schematic (stretch) |
| Offset drift after trim, -40 C to 85 C | at most 5 | 1.0597 | uV/C | tt_3v3_27 sample 19 | 0.031964 | 1.0597 | met on the schematic (stretch) |
| Offset before trim, standard deviation | no limit | 0.40209 | mV | tt_3v3_27, sigma of 30 samples | 0.40209 | 0.40209 | measured on the schematic (stretch) |
| Input pairs, drawn | no limit |  | um2 |  |  |  | not measured (stretch) |
| Folded-cascode summing stage, drawn | no limit |  | um2 |  |  |  | not measured (stretch) |
| Class-AB output stage and compensation, drawn | no limit |  | um2 |  |  |  | not measured (stretch) |
| PSRR from VDD at 100 kHz with the input at 0.2 V and VDD - 0.2 V | at least 36 | 42.82 | dB | ss_3v0_85 level=0 | 42.82 | 50.872 | met on the schematic |
| PSRR from ground at 100 kHz with the input at 0.2 V and VDD - 0.2 V | at least 36 | 42.42 | dB | ss_3v0_85 level=0 | 42.42 | 51.766 | met on the schematic |
| Start-up with the input at 0.2 V and VDD - 0.2 V | at most 20 | 0.34191 | us | ss_3v0_85 level=1 ramp_us=1 | 0 | 0.34191 | met on the schematic |
| Tracking error over mismatch at the trimmed code | at most 2 | 1.6117 | mV | tt_3v3_27 sample 6 | 0.041495 | 1.6117 | met on the schematic |

## 3 Use

Two commands cover normal work:

    make          # netlists the cells, runs every bench at tt_3v3_27, prints the table
    make test     # what CI runs: netlists, pytest, signoff run on each configuration

Other targets are `make netlist` (build/netlist/CELL.spice from the
schematics), `make size` (the sizing flow below, which rewrites the
schematics) and `make clean`. A sample is trimmed by hand with
`python3 -m davit.trim --corner tt_3v3_27 --seed 3`.

The project needs these tools on PATH: ngspice 45 with the kit's OSDI models,
xschem, Python 3.11 with scipy and pytest, the IHP SG13G2 kit under
PDK_ROOT, and `signoff`, the machine's sign-off command. `signoff run
signoff/davit_rail.toml` is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which CI prints.

## 4 Sizing

The sizes come from fast simulated annealing refined by trust-constr
(`make size`, davit/size.py). The space has 13 variables (finger counts,
current ratios, resistor lengths and the Miller capacitor side), whose lower
bounds are the matching floors. The cost runs the project's own benches in
ngspice at the four slow and fast corners. It weighs DC gain, phase and gain
margin, bandwidth, PSRR, settling, supply current, the summing stacks'
saturation margin and tracking error, adds a penalty for each missed limit,
and adds the tracking error of six mismatch samples at ff_3v6_85 and
ss_3v0_85 that the acceptance does not use. The limits are read from
signoff/davit_rail.limits.toml.

The annealer draws one step for all variables together from an isotropic
multivariate Cauchy distribution, scales each axis to its own grid, reflects
the draw at the grid ends and rounds it onto the grid. Its temperature is
T0/k, where k counts every candidate drawn, and each candidate of a batch of
parallel evaluations gets its own Metropolis test. The best point is then
refined by scipy's trust-constr. The refinement simulates the relaxed sizes
themselves (resistor lengths and the capacitor side between grid values,
finger counts held at their rounded values), takes central differences of
one grid step, and passes every corner's margin to each limit as an
inequality constraint. Its result is rounded to the grid and simulated at
the five corners and over the 30 tracking seeds at tt_3v3_27, ff_3v6_85 and
ss_3v0_85. The first candidate that holds everywhere is written into the
schematics, the refined point first and then the annealer's best points.

Every evaluation is a line of sizing/history.csv, each run a line of
sizing/runs.csv (evaluations to the first point that meets every row, best
cost after 50, 100 and 200 evaluations, wall time of each phase), and the
accepted point is in sizing/sizes.json. `make size` runs 200 annealing
evaluations and five trust-constr iterations, about an hour on eight cores.

The method follows "Simulated Annealing to Improve Analog Integrated Circuit
Design: Trade-Offs and Implementation Issues" (Severo et al., section 2) for
the annealer and "A Random and Pseudo-Gradient Approach for Analog Circuit
Sizing with Non-Uniformly Discretized Parameters" (Pehl et al., section III)
for the differences on a grid.

## 5 Repository

| Folder     | Contents                                                      |
|------------|---------------------------------------------------------------|
| xschem/    | leaf schematics and symbols, netlist rule                     |
| spice/     | top level                                                     |
| bench/     | ngspice testbenches                                           |
| davit/     | sizing flow, trim procedure, bench runner                     |
| sizing/    | sizing history and accepted point                             |
| signoff/   | sign-off configuration, locked limits, pending list           |
| tests/     | pytest suites, test inputs in tests/cases/                    |
| doc/       | design review, design notes                                   |
