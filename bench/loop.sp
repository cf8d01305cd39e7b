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
ac dec 200 1 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 200 1 10g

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
let turns = floor((phase_low + 180)/360)
let pm_deg = 180 + phase_ugb - 360*turns
let ugb_mhz = ugb/1e6
print pm_deg ugb_mhz

* Gain margin
* Every crossing of -180 degrees (mod 360) above the unity-gain frequency
* counts, since a resonance there can cross with less margin than the first.
let shifted = phase - 360*turns + 180
let hertz = real(frequency)
let points = length(hertz)
let index = 0
let phase_crossings = 0
let gm_db = 0
while index < points - 1
  if hertz[index] > ugb
    let here = floor(shifted[index]/360)
    let next = floor(shifted[index + 1]/360)
    if here <> next
      let edge = 360*here
      if next > here
        let edge = 360*next
      end
      let fraction = (edge - shifted[index])/(shifted[index + 1] - shifted[index])
      let margin = -(magnitude[index] + fraction*(magnitude[index + 1] - magnitude[index]))
      if phase_crossings = 0
        let gm_db = margin
      end
      if margin < gm_db
        let gm_db = margin
      end
      let phase_crossings = phase_crossings + 1
    end
  end
  let index = index + 1
end
print phase_crossings
if phase_crossings > 0
  print gm_db
else
  echo "gain margin: no phase crossing of -180 degrees up to 10 GHz"
end
.endc
.end
