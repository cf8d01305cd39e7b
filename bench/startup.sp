* startup.sp    Supply ramp and start-up to the input level
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3 ramp_us=1 level=0.5

* ---------------------------------------------------------------------------
* Supply and reference ramp together
* ---------------------------------------------------------------------------
VDD    vdd   0     pwl(0 0 {ramp_us*1u} {vdd})
IBIAS  vdd   ibias pwl(0 0 {ramp_us*1u} 10u)
xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail

VIN    src   0     {0.2 + level*(vdd - 0.4)}
RSRC   src   inp   1k
CLOAD  out   0     5p

* The ramp time is carried on a spare node so that .control can read it.
VRAMP  ramp  0     {ramp_us}
RRAMP  ramp  0     1meg

.control
set num_threads=1
tran 10n 140u
let ramp_end = v(ramp)[0]*1u
let final = v(out)[length(v(out)) - 1]
let target = v(inp)[length(v(inp)) - 1]
let startup_error_mv = 1000*(final - target)
print startup_error_mv
let outside = abs(v(out) - final) gt 1m
let last_outside = vecmax(time*outside)
let startup_us = (last_outside - ramp_end)*1e6
if startup_us < 0
  let startup_us = 0
end

* A buffer that settles away from its input has not started, so no figure is given.
if abs(startup_error_mv) < 5
  print startup_us
end
.endc
.end
