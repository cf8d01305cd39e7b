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
xoutput  VDD VSS GP GN FT2 FB2 OUT VBP VBN VABP VABN              davit_output
xtrim    VDD VSS T0 T1 T2 T3 T4 T5 VBT FT1 FT2                    davit_trim

* ---------------------------------------------------------------------------
* Wire loads between blocks
* ---------------------------------------------------------------------------
* Bias lines run the height of the core, about 150 um of Metal2 each.
xwvbp   VBP  VSS  cparasitic C=25f
xwvbs   VBS  VSS  cparasitic C=15f
xwvtp   VTP  VSS  cparasitic C=25f
xwvtn   VTN  VSS  cparasitic C=25f
xwvbn   VBN  VSS  cparasitic C=25f
xwvcp   VCP  VSS  cparasitic C=15f
xwvcn   VCN  VSS  cparasitic C=15f
xwvbt   VBT  VSS  cparasitic C=10f
xwvabp  VABP VSS  cparasitic C=10f
xwvabn  VABN VSS  cparasitic C=10f

* Summing nodes join the pairs, the summing stage, the DAC and the Miller capacitors.
xwft1   FT1  VSS  cparasitic C=20f
xwft2   FT2  VSS  cparasitic C=25f
xwfb1   FB1  VSS  cparasitic C=20f
xwfb2   FB2  VSS  cparasitic C=25f
xwgp    GP   VSS  cparasitic C=15f
xwgn    GN   VSS  cparasitic C=15f

* Pins
xwinp   INP  VSS  cparasitic C=20f
xwinn   INN  VSS  cparasitic C=20f
xwout   OUT  VSS  cparasitic C=30f
xwibias IBIAS VSS cparasitic C=10f
.ends davit_rail
