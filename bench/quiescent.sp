* quiescent.sp    Supply current, unloaded, trim at mid-code
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3

VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail
VIN    src   0     {vdd/2}
RSRC   src   inp   1k
* OUT is left unloaded: the row is the quiescent current alone.
CPAD   out   0     0.1p

.control
set num_threads=1
tran 10n 5u
meas tran supply avg i(vdd) from=4u to=5u
let iq_ma = -1000*supply
print iq_ma
.endc
.end
