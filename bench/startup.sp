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

* The run ends 40 us after the ramp, twice the limit: a later start leaves the
* output away from its input, and no figure is given.
.csparam ramp_end={ramp_us*1u}
.csparam tstop={ramp_us*1u + 40u}

.control
set num_threads=1
tran 10n $&tstop 0 50n
let final = v(out)[length(v(out)) - 1]
let target = v(inp)[length(v(inp)) - 1]
let startup_error_mv = 1000*(final - target)
print startup_error_mv

* The output enters the 1 mV band for the last time between the last point
* outside it and the next, where the crossing is interpolated. With steps of
* at most 50 ns the start-up times at ss_3v0_m40 moved by up to 24 ns from
* those of a 10 ns step, for a sixth of the run time.
let outside = abs(v(out) - final) gt 1m
let point = vector(length(time))
let last = vecmax(point*outside)
let settled_at = 0
if vecmax(outside) > 0
  let settled_at = time[last]
  if last < length(time) - 1
    let beyond_a = abs(v(out)[last] - final) - 1m
    let beyond_b = abs(v(out)[last + 1] - final) - 1m
    let settled_at = time[last] + (time[last + 1] - time[last])*beyond_a/(beyond_a - beyond_b)
  end
end
let startup_us = (settled_at - ramp_end)*1e6
if startup_us < 0
  let startup_us = 0
end

* A buffer that settles away from its input has not started, so no figure is given.
if abs(startup_error_mv) < 5
  print startup_us
end
.endc
.end
