v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VDD dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VSS dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=FT1 dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=FT2 dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=FB1 dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=FB2 dir=inout}
B 5 117.5 -112.5 122.5 -107.5 {name=GP dir=out}
B 5 117.5 -92.5 122.5 -87.5 {name=GN dir=out}
B 5 -122.5 7.5 -117.5 12.5 {name=VBP dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=VCP dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=VCN dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=VBN dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=VABP dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=VABN dir=in}
L 4 -120 -110 -100 -110 {}
T {VDD} -95 -116 0 0 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
T {VSS} -95 -96 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
T {FT1} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {FT2} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {FB1} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {FB2} -95 -16 0 0 0.2 0.2 {}
L 4 100 -110 120 -110 {}
T {GP} 95 -116 0 1 0.2 0.2 {}
L 4 100 -90 120 -90 {}
T {GN} 95 -96 0 1 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {VBP} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {VCP} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {VCN} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {VBN} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {VABP} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {VABN} -95 104 0 0 0.2 0.2 {}
T {@symname} -100 -160 0 0 0.3 0.3 {}
T {@name} -100 135 0 0 0.3 0.3 {}
