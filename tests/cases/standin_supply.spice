* standin_supply.spice    Buffer with set supply feedthrough
* ---------------------------------------------------------------------------

.param vdd_gain=1m vdd_zero=300k gnd_gain=10m gnd_zero=3meg

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Feedthrough paths, each a flat gain with one zero
* A 1 mA/V current into R + L gives the supply voltage times (1 + s L/R).
GVDD   0     fvdd  VDD   0     1m
RVDD   fvdd  lvdd  1k
LVDD   lvdd  0     {1k/(6.2831853072*vdd_zero)}
GGND   0     fgnd  VSS   0     1m
RGND   fgnd  lgnd  1k
LGND   lgnd  0     {1k/(6.2831853072*gnd_zero)}

* Output
BOUT   OUT   0     V = v(INP) + {vdd_gain}*(v(fvdd) - {vdd}) + {gnd_gain}*v(fgnd)
RBIAS  IBIAS VSS   10k
.ends davit_rail
