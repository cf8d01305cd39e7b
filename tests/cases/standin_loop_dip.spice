* standin_loop_dip.spice    Three-pole buffer whose gain rises at two input levels
* ---------------------------------------------------------------------------

.param loop_dc_gain=1e4 loop_pole1=1k loop_pole2=15meg loop_pole3=1e15
.param bump1_at=0.5 bump1_gain=0.5 bump2_at=0.9 bump2_gain=1.5 bump_width=0.04

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Dominant pole
GA     VSS   a     INP   INN   1m
RA     a     VSS   {loop_dc_gain/1m}
CA     a     VSS   {1m/(6.2831853072*loop_dc_gain*loop_pole1)}

* Gain set by the DC level of INP, which carries no signal in the loop bench
BG     g1    VSS   V = V(a,VSS)*(1 + bump1_gain*exp(-((V(INP,VSS) - bump1_at)/bump_width)**2)
+                        + bump2_gain*exp(-((V(INP,VSS) - bump2_at)/bump_width)**2))

* Second and third poles
RB     g1    b     1k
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
