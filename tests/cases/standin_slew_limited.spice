* standin_slew_limited.spice    Two-pole buffer with a slew-limited input stage
* ---------------------------------------------------------------------------

.param slew_gbw=10meg slew_pole2=10meg slew_rate=10

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Input stage
* The tanh limits the current into the 1 pF integrator to slew_rate V/us,
* and is linear within a few percent up to about slew_rate/(2 pi slew_gbw).
BGM    VSS   a     I = {slew_rate*1e6*1p}*tanh(v(INP,INN)*{6.2831853072*slew_gbw/(slew_rate*1e6)})
CA     a     VSS   1p
RA     a     VSS   1e12

* Second pole
EB     b1    VSS   a     VSS   1
RB     b1    b     1k
CB     b     VSS   {1/(6.2831853072*1k*slew_pole2)}

* Output and summing nodes
EOUT   OUT   VSS   b     VSS   1
VFT1   FT1   VSS   2.6
VFT2   FT2   VSS   2.5
RBIAS  IBIAS VSS   10k
.ends davit_rail
