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

RESULTS_TABLE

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
(`make size`, davit/size.py). The space has 13 grid variables (finger counts,
current ratios, lengths from lists, capacitor sides on a 0.5 um grid), whose
lower bounds are the matching floors. The annealer draws Cauchy steps at
temperature T0/k in grid units and maps each draw onto the grid before it is
simulated. Its best point is refined by scipy's trust-constr in grid-step
coordinates with one-step finite differences, rounded to the grid, and then
simulated at all five corners and over the 30 tracking seeds. It is written
into the schematics only if it holds there. The cost runs the project's own
benches in ngspice at the four slow and fast corners and weighs PSRR, DC
gain, bandwidth and phase margin, settling, supply current, the summing
stacks' saturation margin, tracking error and its spread over six mismatch
samples. Every evaluation is a line of sizing/history.csv, and the accepted
point is in sizing/sizes.json.

The method follows "Simulated Annealing to Improve Analog Integrated Circuit
Design: Trade-Offs and Implementation Issues" (Severo et al., section 2) for
the annealer and "A Random and Pseudo-Gradient Approach for Analog Circuit
Sizing with Non-Uniformly Discretized Parameters" (Pehl et al., section III)
for the gradient on a grid.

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
