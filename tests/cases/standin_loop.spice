* standin_loop.spice    Two-pole buffer with known phase margin
* ---------------------------------------------------------------------------

.param loop_dc_gain=1e4 loop_pole1=1k loop_pole2=15meg

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Dominant pole
GA     VSS   a     INP   INN   1m
RA     a     VSS   {loop_dc_gain/1m}
CA     a     VSS   {1m/(6.2831853072*loop_dc_gain*loop_pole1)}

* Second pole
EB     b1    VSS   a     VSS   1
RB     b1    b     1k
CB     b     VSS   {1/(6.2831853072*1k*loop_pole2)}

* Output
* ROUT and RINN load the break from both sides, so the voltage and current
* loop gains differ and both halves of the Tian combination count.
EOUT   o     VSS   b     VSS   1
ROUT   o     OUT   100
RINN   INN   VSS   100
RBIAS  IBIAS VSS   10k
.ends davit_rail
