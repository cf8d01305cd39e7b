* standin_ringing.spice    Second-order buffer with set damping
* ---------------------------------------------------------------------------

.param ring_freq=10meg ring_damping=0.5

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Series RLC around a 1 pF capacitor
EIN    a     VSS   INP   VSS   1
RRING  a     b     {2*ring_damping/(6.2831853072*ring_freq*1p)}
LRING  b     c     {1/((6.2831853072*ring_freq)**2*1p)}
CRING  c     VSS   1p

* Output and summing nodes
EOUT   OUT   VSS   c     VSS   1
VFT1   FT1   VSS   2.6
VFT2   FT2   VSS   2.5
RBIAS  IBIAS VSS   10k
.ends davit_rail
