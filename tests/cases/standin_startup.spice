* standin_startup.spice    Buffer that follows its input once powered
* ---------------------------------------------------------------------------

.param start_tau=2u start_offset=0

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* The input is scaled by the supply ramp, then filtered by one pole.
BIN    a     VSS   V = v(INP,VSS)*v(VDD,VSS)*{1/vdd}
RSTART a     b     {start_tau/1p}
CSTART b     VSS   1p

BOUT   OUT   VSS   V = v(b,VSS) + {start_offset}
RBIAS  IBIAS VSS   10k
.ends davit_rail
