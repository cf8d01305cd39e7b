* settling.sp    1 V steps up and down, then a 10 mV step
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3 level=0.5
.param centre={0.7+level*(vdd-1.4)}
.param low={centre-0.5} high={centre+0.5} small={centre+0.01}

* ---------------------------------------------------------------------------
* Supply, reference and trim at mid-code
* ---------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail

* ---------------------------------------------------------------------------
* Steps with 1 ns edges through 1 kOhm
* ---------------------------------------------------------------------------
* The input rests at the centre for 1 us before the 10 mV step, so that the
* small step starts from a settled output.
VIN    src   0     pwl(0 {low} 1u {low} 1.001u {high} 2u {high} 2.001u {low} 3u {low} 3.001u {centre}
+                      4u {centre} 4.001u {small} 5u {small})
RSRC   src   inp   1k
CLOAD  out   0     5p

.control
set num_threads=1
tran 1n 5u
meas tran final_up    find v(out) at=1.99u
meas tran final_down  find v(out) at=2.99u
meas tran start_small find v(out) at=3.99u
meas tran final_small find v(out) at=4.99u
let band_up   = abs(v(out) - final_up)
let band_down = abs(v(out) - final_down)
meas tran leave_up   when band_up=1m   fall=last from=1u to=1.99u
meas tran leave_down when band_down=1m fall=last from=2u to=2.99u
meas tran peak_small max v(out) from=4u to=4.99u
meas tran ft1_min min v(xdut.ft1) from=0.5u to=5u
meas tran ft2_min min v(xdut.ft2) from=0.5u to=5u
let up_ns   = (leave_up - 1u)*1e9
let down_ns = (leave_down - 2u)*1e9
let settling_ns = up_ns
if down_ns > up_ns
  let settling_ns = down_ns
end
let overshoot_pct = 100*(peak_small - final_small)/(final_small - start_small)
let ft_min_v = ft1_min
if ft2_min < ft1_min
  let ft_min_v = ft2_min
end
print up_ns down_ns settling_ns overshoot_pct ft_min_v
.endc
.end
