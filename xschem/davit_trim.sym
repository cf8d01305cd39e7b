v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=T0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=T1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=T2 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=T3 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=T4 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=T5 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=VBT dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=FT1 dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=FT2 dir=out}
L 4 -120 -80 -100 -80 {}
T {VDD} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {VSS} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {T0} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {T1} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {T2} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {T3} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {T4} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {T5} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {VBT} -95 74 0 0 0.2 0.2 {}
L 4 100 -80 120 -80 {}
T {FT1} 95 -86 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {FT2} 95 -66 0 1 0.2 0.2 {}
T {@symname} -100 -130 0 0 0.3 0.3 {}
T {@name} -100 105 0 0 0.3 0.3 {}
