* standin_openloop.spice    Amplifier whose gain follows its input level
* ---------------------------------------------------------------------------

.param open_gain_db=90 open_slope_db=10

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* The gain in dB rises by open_slope_db for each volt of input above mid-supply.
BOUT   OUT   VSS   V = pow(10, ({open_gain_db} + {open_slope_db}*(v(INP,VSS) - v(VDD,VSS)/2))/20)*v(INP,INN)
RBIAS  IBIAS VSS   10k
.ends davit_rail
