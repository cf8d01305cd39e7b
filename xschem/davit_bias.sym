v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IBIAS dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=VBP dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=VCP dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=VCN dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=VBN dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VBT dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=VBS dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VTP dir=out}
B 5 117.5 37.5 122.5 42.5 {name=VTN dir=out}
L 4 -120 -100 -100 -100 {}
T {VDD} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
T {VSS} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {IBIAS} -95 -66 0 0 0.2 0.2 {}
L 4 120 -100 100 -100 {}
T {VBP} 95 -106 0 1 0.2 0.2 {}
L 4 120 -80 100 -80 {}
T {VCP} 95 -86 0 1 0.2 0.2 {}
L 4 120 -60 100 -60 {}
T {VCN} 95 -66 0 1 0.2 0.2 {}
L 4 120 -40 100 -40 {}
T {VBN} 95 -46 0 1 0.2 0.2 {}
L 4 120 -20 100 -20 {}
T {VBT} 95 -26 0 1 0.2 0.2 {}
L 4 120 0 100 0 {}
T {VBS} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
T {VTP} 95 14 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
T {VTN} 95 34 0 1 0.2 0.2 {}
T {@symname} -100 -150 0 0 0.3 0.3 {}
T {@name} -100 125 0 0 0.3 0.3 {}
