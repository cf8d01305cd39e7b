* ---------------------------------------------------------------------------
* davit_rail.spice    Davit-rail buffer top level
* ---------------------------------------------------------------------------

.include ../build/netlist/davit_input.spice
.include ../build/netlist/davit_summing.spice
.include ../build/netlist/davit_output.spice
.include ../build/netlist/davit_bias.spice
.include ../build/netlist/davit_trim.spice

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xbias    VDD VSS IBIAS VBP VCP VCN VBN VBT VBS VTP VTN            davit_bias
xinput   VDD VSS INP INN VTN VTP FT1 FT2 FB1 FB2                  davit_input
xsumming VDD VSS FT1 FT2 FB1 FB2 GP GN VBS VCP VCN VBN VABP VABN  davit_summing
xoutput  VDD VSS GPO GNO FT2 FB2 OUT VBP VBN VABP VABN            davit_output
xtrim    VDD VSS T0 T1 T2 T3 T4 T5 VBT FT1 FT2                    davit_trim

* Gate probes
* The local-loop bench breaks the output stage's own loop in these two
* sources, between the summing stage's gate drive and the output leaf.
VPGP     GPO   GP    0
VPGN     GNO   GN    0

* ---------------------------------------------------------------------------
* Wire loads between blocks
* ---------------------------------------------------------------------------
* Each load is the route that the core floorplan implies (layout/floorplan.py):
* the half-perimeter of the net's pins, at 0.144 fF/um on a 0.5 um Metal3
* track between two neighbours. The length and the leaves joined are given
* above each load.

* Bias lines
* VBP, 112 um: davit_bias, davit_output
xwvbp   VBP   VSS  cparasitic C=16f
* VBS, 141 um: davit_bias, davit_summing
xwvbs   VBS   VSS  cparasitic C=20f
* VCP, 108 um: davit_bias, davit_summing
xwvcp   VCP   VSS  cparasitic C=15f
* VCN, 90 um: davit_bias, davit_summing
xwvcn   VCN   VSS  cparasitic C=13f
* VBN, 290 um: davit_bias, davit_output, davit_summing
xwvbn   VBN   VSS  cparasitic C=42f
* VTP, 224 um: davit_bias, davit_input
xwvtp   VTP   VSS  cparasitic C=32f
* VTN, 164 um: davit_bias, davit_input
xwvtn   VTN   VSS  cparasitic C=24f
* VBT, 145 um: davit_bias, davit_trim
xwvbt   VBT   VSS  cparasitic C=21f
* VABP, 233 um: davit_output, davit_summing
xwvabp  VABP  VSS  cparasitic C=34f
* VABN, 230 um: davit_output, davit_summing
xwvabn  VABN  VSS  cparasitic C=33f

* Summing nodes, which also join the DAC and the Miller capacitors
* FT1, 238 um: davit_input, davit_summing, davit_trim
xwft1   FT1   VSS  cparasitic C=34f
* FT2, 450 um: davit_input, davit_output, davit_summing, davit_trim
xwft2   FT2   VSS  cparasitic C=65f
* FB1, 160 um: davit_input, davit_summing
xwfb1   FB1   VSS  cparasitic C=23f
* FB2, 429 um: davit_input, davit_output, davit_summing
xwfb2   FB2   VSS  cparasitic C=62f
* GP, 48 um: davit_output, davit_summing
xwgp    GP    VSS  cparasitic C=7f
* GN, 31 um: davit_output, davit_summing
xwgn    GN    VSS  cparasitic C=4f

* Pins, to the core outline
* INP, 8 um: core, davit_input
xwinp   INP   VSS  cparasitic C=1f
* INN, 9 um: core, davit_input
xwinn   INN   VSS  cparasitic C=1f
* OUT, 91 um: core, davit_output
xwout   OUT   VSS  cparasitic C=13f
* IBIAS, 5 um: core, davit_bias
xwibias IBIAS VSS  cparasitic C=1f
.ends davit_rail
