* standin_short_pin.spice    Follower missing its T0 pin
* ---------------------------------------------------------------------------

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1

EOUT   OUT   VSS   INP   VSS   1
RBIAS  IBIAS VSS   10k
.ends davit_rail
