* standin_loop_lead.spice    Buffer whose loop gain crosses 0 dB three times
* ---------------------------------------------------------------------------

.param loop_dc_gain=1e4 loop_pole1=1k lead_zero=20meg lead_pole=300meg

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Dominant pole
GA     VSS   a     INP   INN   1m
RA     a     VSS   {loop_dc_gain/1m}
CA     a     VSS   {1m/(6.2831853072*loop_dc_gain*loop_pole1)}

* Two lead networks, each restored to unity gain at DC
EL1    l1    VSS   a     VSS   1
RL1    l1    m1    {1k*(lead_pole/lead_zero - 1)}
CL1    l1    m1    {1/(6.2831853072*1k*(lead_pole/lead_zero - 1)*lead_zero)}
RM1    m1    VSS   1k
EL2    l2    VSS   m1    VSS   {lead_pole/lead_zero}
RL2    l2    m2    {1k*(lead_pole/lead_zero - 1)}
CL2    l2    m2    {1/(6.2831853072*1k*(lead_pole/lead_zero - 1)*lead_zero)}
RM2    m2    VSS   1k

* Output
EOUT   o     VSS   m2    VSS   {lead_pole/lead_zero}
ROUT   o     OUT   100
RINN   INN   VSS   100
RBIAS  IBIAS VSS   10k
.ends davit_rail
