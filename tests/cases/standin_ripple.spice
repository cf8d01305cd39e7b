* standin_ripple.spice    Buffer with set supply feedthrough and rectification
* ---------------------------------------------------------------------------

.param ripple_offset=0 feed_vdd=0 feed_gnd=0 flat_vdd=0 flat_gnd=0 rate_vdd=0 rate_gnd=0 settle_tau=20n

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Each supply's rate, as the current of 1 pF into a sensing source
CDV    VDD   sdv   1p
VDV    sdv   0     0
CGV    VSS   sgv   1p
VGV    sgv   0     0

* Rectified part: the square of each ripple and the magnitude of its rate,
* settling through one pole of settle_tau
BREC   rec   0     V = {flat_vdd}*(v(VDD) - {vdd})^2 + {flat_gnd}*v(VSS)^2
+                      + {rate_vdd}*abs(i(VDV))/1p + {rate_gnd}*abs(i(VGV))/1p
RREC   rec   recf  {settle_tau/1p}
CREC   recf  0     1p

* Output: the input, an offset, flat feedthrough of each supply and the rectified part
BOUT   OUT   0     V = v(INP) + {ripple_offset} + {feed_vdd}*(v(VDD) - {vdd}) + {feed_gnd}*v(VSS) + v(recf)
RBIAS  IBIAS VSS   10k
.ends davit_rail
