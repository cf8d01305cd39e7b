* grid_garbled.spice    A size given as an expression
.subckt grid_garbled A B VSS
XM1 A B VSS VSS sg13_hv_nmos w={0.8*wunit} l=0.45u ng=1 m=1
.ends
