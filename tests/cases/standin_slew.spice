* standin_slew.spice    Buffer with separate rise and fall time constants
* ---------------------------------------------------------------------------

.param tau_rise=20n tau_fall=20n ft1_level=2.6 ft2_level=2.5

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Switched charging resistor
* The current is continuous where the conductance switches, so the solver
* sees no step as OUT reaches INP.
BCHG   VSS   hold  I = uramp(v(INP,hold))*{1p/tau_rise} - uramp(v(hold,INP))*{1p/tau_fall}
CHOLD  hold  VSS   1p

* Output and summing nodes
EOUT   OUT   VSS   hold  VSS   1
VFT1   FT1   VSS   {ft1_level}
VFT2   FT2   VSS   {ft2_level}
RBIAS  IBIAS VSS   10k
.ends davit_rail
