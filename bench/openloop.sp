* openloop.sp    Open-loop DC gain at an input level
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3 level=0.5

* ---------------------------------------------------------------------------
* Supply, reference and trim at mid-code
* ---------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp inn out ibias vdd 0 0 0 0 0 davit_rail

* ---------------------------------------------------------------------------
* Input level, loop closed at DC only
* ---------------------------------------------------------------------------
VIN    src   0     {0.2 + level*(vdd - 0.4)}
RSRC   src   inp   1k
* The inductor holds OUT at the input level for the operating point and opens the loop above 1 Hz.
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
