* loop.sp    Unity-gain loop, Tian's method at OUT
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
* Input level and the loop break
* ---------------------------------------------------------------------------
VIN    src   0     {0.2 + level*(vdd - 0.4)}
RSRC   src   inp   1k
VPROBE inn   out   dc 0 ac 1
IPROBE 0     out   dc 0 ac 0
CLOAD  out   0     5p

.control
set num_threads=1
ac dec 40 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g

* Middlebrook's combination of the voltage and current loop gains
let tv = -ac1.v(out)/ac1.v(inn)
let iy = -ac2.i(vprobe)
let ti = (1 - iy)/iy
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let magnitude = db(loopgain)
let phase = 180/pi*cph(loopgain)

meas ac ugb when magnitude=0 fall=last
meas ac phase_ugb find phase when magnitude=0 fall=last
meas ac phase_low find phase at=1
let pm_deg = 180 + phase_ugb - 360*floor((phase_low + 180)/360)
let ugb_mhz = ugb/1e6
print pm_deg ugb_mhz
.endc
.end
