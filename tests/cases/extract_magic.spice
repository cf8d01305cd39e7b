* leaf, extracted by Magic: two fingers, the second with drain and source
* swapped, a dummy, a dummy resistor and the wiring capacitance
.subckt leaf D G S VSS
X0 D G S VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 S G D VSS sg13_hv_nmos ad=0.6p pd=4.0u as=0.4p ps=3.0u w=5u l=1u pre_layout=0
X2 VSS VSS VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5u l=1u pre_layout=0
X3 VSS S VSS rppd w=2u l=10u
X4 VSS VSS VSS rppd w=2u l=10u
Cw0 D G 6.0977e-16
Cw1 D VSS 2.57923e-15
.ends leaf
