* Two-device leaf as xschem writes it
.subckt leaf D G S VSS
XMA D G S VSS sg13_hv_nmos w=10u l=1u ng=2 m=1
XR1 S VSS VSS rppd w=2u l=10u m=1 b=0
.ends
