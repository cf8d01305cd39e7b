v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -150 100 -150 {}
L 4 -100 150 100 150 {}
L 4 -100 -150 -100 150 {}
L 4 100 -150 100 150 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=VDD dir=inout}
B 5 -122.5 -112.5 -117.5 -107.5 {name=VSS dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=FT1 dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=FT2 dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=FB1 dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=FB2 dir=inout}
B 5 117.5 -132.5 122.5 -127.5 {name=GP dir=out}
B 5 117.5 -112.5 122.5 -107.5 {name=GN dir=out}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VBS dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=VCP dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=VCN dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=VBN dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=VABP dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=VABN dir=in}
L 4 -120 -130 -100 -130 {}
T {VDD} -95 -136 0 0 0.2 0.2 {}
L 4 -120 -110 -100 -110 {}
T {VSS} -95 -116 0 0 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
T {FT1} -95 -96 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
T {FT2} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {FB1} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {FB2} -95 -36 0 0 0.2 0.2 {}
L 4 120 -130 100 -130 {}
T {GP} 95 -136 0 1 0.2 0.2 {}
L 4 120 -110 100 -110 {}
T {GN} 95 -116 0 1 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {VBS} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {VCP} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {VCN} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {VBN} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {VABP} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {VABN} -95 84 0 0 0.2 0.2 {}
T {@symname} -100 -180 0 0 0.3 0.3 {}
T {@name} -100 155 0 0 0.3 0.3 {}
