* standin_loop_three_pole.spice    Three-pole buffer with known gain margin
* ---------------------------------------------------------------------------

.param loop_dc_gain=1e4 loop_pole1=1k loop_pole2=20meg loop_pole3=60meg

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Dominant pole
GA     VSS   a     INP   INN   1m
RA     a     VSS   {loop_dc_gain/1m}
CA     a     VSS   {1m/(6.2831853072*loop_dc_gain*loop_pole1)}

* Second and third poles
EB     b1    VSS   a     VSS   1
RB     b1    b     1k
CB     b     VSS   {1/(6.2831853072*1k*loop_pole2)}
EC     c1    VSS   b     VSS   1
RC     c1    c     1k
CC     c     VSS   {1/(6.2831853072*1k*loop_pole3)}

* Output
EOUT   o     VSS   c     VSS   1
ROUT   o     OUT   100
RINN   INN   VSS   100
RBIAS  IBIAS VSS   10k
.ends davit_rail
