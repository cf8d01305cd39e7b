* grid_sizes.spice    Sizes on and off the 5 nm grid
.subckt grid_sizes A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=0.835u l=0.45u ng=1 m=1
XM2 A B VDD VDD sg13_hv_pmos w=0.8333u l=0.5u ng=1 m=1
XM3 A B VSS VSS sg13_hv_nmos w=10u
+ l=2.002u ng=1 m=1
XR1 A B rppd w=2u l=40u
XR2 A B rppd w=2e-6 l=36.0000u
XC1 A VSS cparasitic C=30f
.ends
