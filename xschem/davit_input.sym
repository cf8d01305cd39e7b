v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VDD dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSS dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=INP dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=INN dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=VBN dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=VBP dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=FT1 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=FT2 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=FB1 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=FB2 dir=out}
L 4 -120 -50 -100 -50 {}
T {VDD} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {VSS} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {INP} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {INN} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {VBN} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {VBP} -95 44 0 0 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {FT1} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {FT2} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {FB1} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
T {FB2} 95 4 0 1 0.2 0.2 {}
T {@symname} -100 -100 0 0 0.3 0.3 {}
T {@name} -100 75 0 0 0.3 0.3 {}
