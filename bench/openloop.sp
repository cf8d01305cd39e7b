* openloop.sp    Open-loop DC gain at mid-supply
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3

* ---------------------------------------------------------------------------
* Supply, reference and trim at mid-code
* ---------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp inn out ibias vdd 0 0 0 0 0 davit_rail

* ---------------------------------------------------------------------------
* Input at mid-supply, loop closed at DC only
* ---------------------------------------------------------------------------
VIN    src   0     {vdd/2}
RSRC   src   inp   1k
* The inductor holds OUT at mid-supply for the operating point and opens the loop above 1 Hz.
LFB    out   inn   1e6
CAC    inn   vac   1
VAC    vac   0     dc 0 ac 1
CLOAD  out   0     5p

.control
set num_threads=1
ac dec 10 0.1 10
let gain = db(v(out)/v(inn))
meas ac gain_db find gain at=1
.endc
.end
