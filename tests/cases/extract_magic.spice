* leaf, extracted by Magic: two fingers, the second with drain and source
* swapped, a dummy, a dummy resistor, the wiring capacitance, and each
* resistor body on a floating net with its capacitance to substrate
.subckt leaf D G S VSS
X0 D G S VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 S G D VSS sg13_hv_nmos ad=0.6p pd=4.0u as=0.4p ps=3.0u w=5u l=1u pre_layout=0
X2 VSS VSS VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5u l=1u pre_layout=0
X3 VSS S VSS rppd w=2u l=10u
X4 VSS VSS VSS rppd w=2u l=10u
Cw0 D G 6.0977e-16
Cw1 D VSS 2.57923e-15
Cw2 VSS net_1_0_2_0 2.9e-15
Cw3 net_1_0_2_0 S 2e-16
Cw4 net_4_0_2_0 VSS 3.1e-15
Rfloat0 net_1_0_2_0 0 1e15
Rfloat1 net_4_0_2_0 0 1e15
.ends leaf
