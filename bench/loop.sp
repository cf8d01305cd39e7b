* loop.sp    Unity-gain loop, Tian's method at OUT
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3 level=0.5 sweep=0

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

* With sweep=1 the input steps in 50 mV from 0.3 V to 1.1 V off the rail that
* the level names (0 for VSS, 1 for VDD), through that pair's turn-off.
.csparam supply={vdd} rail={level} sweeping={sweep}

.control
set num_threads=1

let count = 1
set start = 1
set points = 200
if sweeping > 0
  if (rail <> 0) & (rail <> 1)
    echo "loop: a sweep needs level 0 or 1"
    quit 1
  end
  let count = 17
  set start = 100k
  set points = 100
end
set pm_least = 1000
set pm_least_input = 0
set gm_least = 1000
set gm_inputs = 0

let index = 0
while index < count
  if sweeping > 0
    let input = 0.3 + 0.05*index
    if rail = 1
      let input = supply - input
    end
    alter vin dc = $&input
  end
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec $points $start 10g
  set voltage_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec $points $start 10g

  * Middlebrook's combination of the voltage and current loop gains
  let tv = -{$voltage_plot}.v(out)/{$voltage_plot}.v(inn)
  let iy = -i(vprobe)
  let ti = (1 - iy)/iy
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let magnitude = db(loopgain)
  let phase = 180/pi*cph(loopgain)

  meas ac ugb when magnitude=0 fall=last
  meas ac phase_ugb find phase when magnitude=0 fall=last
  meas ac phase_low find phase at=$start
  let turns = floor((phase_low + 180)/360)
  let pm_deg = 180 + phase_ugb - 360*turns
  let ugb_mhz = ugb/1e6

  * Gain margin
  * Every crossing of -180 degrees (mod 360) above the unity-gain frequency
  * counts, since a resonance there can cross with less margin than the first.
  let shifted = phase - 360*turns + 180
  let hertz = real(frequency)
  let points_here = length(hertz)
  let step = 0
  let phase_crossings = 0
  let gm_db = 0
  while step < points_here - 1
    if hertz[step] > ugb
      let here = floor(shifted[step]/360)
      let next = floor(shifted[step + 1]/360)
      if here <> next
        let edge = 360*here
        if next > here
          let edge = 360*next
        end
        let fraction = (edge - shifted[step])/(shifted[step + 1] - shifted[step])
        let margin = -(magnitude[step] + fraction*(magnitude[step + 1] - magnitude[step]))
        if phase_crossings = 0
          let gm_db = margin
        end
        if margin < gm_db
          let gm_db = margin
        end
        let phase_crossings = phase_crossings + 1
      end
    end
    let step = step + 1
  end

  * The least margins of a sweep, and the input of the least phase margin
  if sweeping > 0
    echo "input $&input V: pm $&pm_deg deg at $&ugb_mhz MHz, $&phase_crossings phase crossings, gm $&gm_db dB"
    if pm_deg < $pm_least
      set pm_least = "$&pm_deg"
      set pm_least_input = "$&input"
    end
    if phase_crossings > 0
      if gm_db < $gm_least
        set gm_least = "$&gm_db"
      end
      let crossed = $gm_inputs + 1
      set gm_inputs = "$&crossed"
    end
  end
  let index = index + 1
end

if sweeping = 0
  print pm_deg ugb_mhz
  print phase_crossings
  if phase_crossings > 0
    print gm_db
  else
    echo "gain margin: no phase crossing of -180 degrees up to 10 GHz"
  end
else
  echo "pm_sweep_deg = $pm_least"
  echo "pm_sweep_input_v = $pm_least_input"
  if $gm_inputs > 0
    echo "gm_sweep_db = $gm_least"
  else
    echo "gain margin: no phase crossing of -180 degrees up to 10 GHz at any input"
  end
end
.endc
.end
