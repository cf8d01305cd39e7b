* standin_function.spice    Buffer with offsets at two input levels
* ---------------------------------------------------------------------------

.param level_a=1.0 offset_a=0 level_b=2.0 offset_b=0 offset_from=-1

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Each offset is a 50 mV wide Gaussian bump around its level, far narrower
* than the 0.29 V between staircase levels. Both bumps are enabled at
* offset_from (negative for the whole run), which lets one of two samples
* at the same level be picked.
BOUT   OUT   VSS   V = v(INP,VSS) + u(time - {offset_from})*(
+                      {offset_a}*exp(-(v(INP,VSS) - {level_a})*(v(INP,VSS) - {level_a})/0.0025)
+                    + {offset_b}*exp(-(v(INP,VSS) - {level_b})*(v(INP,VSS) - {level_b})/0.0025))
RBIAS  IBIAS VSS   10k
.ends davit_rail
