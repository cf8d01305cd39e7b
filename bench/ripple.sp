* ripple.sp    Output offset shift under fast square ripple on VDD and on ground
* ---------------------------------------------------------------------------
* Ripple above the loop's bandwidth is rectified by the input pairs, the
* class-AB loop and the bias lines into a DC shift of the output, which the
* small-signal PSRR rows do not see. One transient holds five segments: no
* ripple, then 100 mVpp square ripple with 1 ns edges on VDD at 10 MHz and at
* 50 MHz, then on the ground pin at 10 MHz and at 50 MHz. Each ripple segment
* settles for 0.5 us (the shift settles within 0.3 us at typical) and is then
* averaged over whole periods: 2 us at 10 MHz (20 periods), 1 us at 50 MHz
* (50 periods).

.include ../spice/davit_rail.spice
.param vdd=3.3 level=0.5
.param fa=10meg fb=50meg
.param ta={1/fa} tb={1/fb}

* Segment starts: the quiet window is 1 to 2 us; a 10 MHz segment lasts 2.5 us
* and a 50 MHz one 1.5 us.
.param na=25 nb=75
.param t1=2u t2={t1+na*ta} t3={t2+nb*tb} t4={t3+na*ta}

* ---------------------------------------------------------------------------
* Supplies: the ripple is +-50 mV about the nominal, so the mean supply over
* whole periods is the same in every segment. Each square is the sum of a
* positive half and a negative half, each a train of whole periods.
* ---------------------------------------------------------------------------
VDD    vdd0  0     {vdd}
VDA    vdd1  vdd0  pulse(0  50m {t1}        1n 1n {ta/2-1n} {ta} {na})
VDAN   vdd2  vdd1  pulse(0 -50m {t1+ta/2}   1n 1n {ta/2-1n} {ta} {na})
VDB    vdd3  vdd2  pulse(0  50m {t2}        1n 1n {tb/2-1n} {tb} {nb})
VDBN   vdd   vdd3  pulse(0 -50m {t2+tb/2}   1n 1n {tb/2-1n} {tb} {nb})

VGA    vss1  0     pulse(0  50m {t3}        1n 1n {ta/2-1n} {ta} {na})
VGAN   vss2  vss1  pulse(0 -50m {t3+ta/2}   1n 1n {ta/2-1n} {ta} {na})
VGB    vss3  vss2  pulse(0  50m {t4}        1n 1n {tb/2-1n} {tb} {nb})
VGBN   vss   vss3  pulse(0 -50m {t4+tb/2}   1n 1n {tb/2-1n} {tb} {nb})

* The reference current and the trim pins ride on the chip's own rails.
IBIAS  vdd   ibias 10u
xdut   vdd vss inp out out ibias vdd vss vss vss vss vss davit_rail

* ---------------------------------------------------------------------------
* Input, load and the clean mid-supply, all referred to the board ground
* ---------------------------------------------------------------------------
VIN    src   0     {0.2 + level*(vdd - 0.4)}
RSRC   src   inp   1k
VMID   mid   0     {vdd/2}
RLOAD  out   mid   10k
CLOAD  out   0     5p

.control
set num_threads=1
* Microvolt means: a tighter voltage tolerance, no step longer than a quarter
* of an edge, and the output taken less the input source, in mV, so that the
* means keep their digits. At typical, mid-supply, the 50 MHz shifts moved by
* 47 and 60 uV from a 1 ns to a 0.25 ns step, and by 5 and 6 uV from there
* to a 0.1 ns step, which takes twice as long.
option vntol=1e-7
tran 0.1n 10u 0 0.25n
let dev = 1000*(v(out) - v(src))

* This measure fails, and the run with it, if the run stopped before the last
* window's end.
meas tran dev_end find dev at=10u

* The swing of each ripple window, from the simulated points
meas tran vdd_10m_hi max dev from=2.5u to=4.5u
meas tran vdd_10m_lo min dev from=2.5u to=4.5u
meas tran vdd_50m_hi max dev from=5u to=6u
meas tran vdd_50m_lo min dev from=5u to=6u
meas tran gnd_10m_hi max dev from=6.5u to=8.5u
meas tran gnd_10m_lo min dev from=6.5u to=8.5u
meas tran gnd_50m_hi max dev from=9u to=10u
meas tran gnd_50m_lo min dev from=9u to=10u

* Means by the trapezoid rule over the simulated points, over whole periods
* between two edges. Each edge is a breakpoint of the run, so a point lies on
* each end of a window (to within 1 fs) and the points tile it. The measure's
* own average, and a mean of the output interpolated onto a grid, each moved
* a 50 MHz mean by about 10 uV.
let n = length(time)
let t_from = time[0, n - 2]
let t_to = time[1, n - 1]
let area = (dev[0, n - 2] + dev[1, n - 1])*(t_to - t_from)/2
let width = t_to - t_from
define window(lo, hi) mean(area*(t_from ge lo - 1f)*(t_to le hi + 1f))/mean(width*(t_from ge lo - 1f)*(t_to le hi + 1f))

* Quiet reference over 1 to 2 us, in two halves
let base_a = window(1u, 1.5u)
let base_b = window(1.5u, 2u)
let base = (base_a + base_b)/2

* Each ripple segment's last 2 us (10 MHz) or 1 us (50 MHz), in two halves
let vdd_10m_a = window(2.5u, 3.5u)
let vdd_10m_b = window(3.5u, 4.5u)
let vdd_50m_a = window(5u, 5.5u)
let vdd_50m_b = window(5.5u, 6u)
let gnd_10m_a = window(6.5u, 7.5u)
let gnd_10m_b = window(7.5u, 8.5u)
let gnd_50m_a = window(9u, 9.5u)
let gnd_50m_b = window(9.5u, 10u)
print base vdd_10m_a vdd_10m_b vdd_50m_a vdd_50m_b gnd_10m_a gnd_10m_b gnd_50m_a gnd_50m_b

let shift_vdd_10m_mv = (vdd_10m_a + vdd_10m_b)/2 - base
let shift_vdd_50m_mv = (vdd_50m_a + vdd_50m_b)/2 - base
let shift_gnd_10m_mv = (gnd_10m_a + gnd_10m_b)/2 - base
let shift_gnd_50m_mv = (gnd_50m_a + gnd_50m_b)/2 - base
let pp_vdd_10m_mv = vdd_10m_hi - vdd_10m_lo
let pp_vdd_50m_mv = vdd_50m_hi - vdd_50m_lo
let pp_gnd_10m_mv = gnd_10m_hi - gnd_10m_lo
let pp_gnd_50m_mv = gnd_50m_hi - gnd_50m_lo
print shift_vdd_10m_mv shift_vdd_50m_mv shift_gnd_10m_mv shift_gnd_50m_mv
print pp_vdd_10m_mv pp_vdd_50m_mv pp_gnd_10m_mv pp_gnd_50m_mv

* Drift between the halves of each window, in mV; the quiet one too
let drift_base_mv    = abs(base_b - base_a)
let drift_vdd_10m_mv = abs(vdd_10m_b - vdd_10m_a)
let drift_vdd_50m_mv = abs(vdd_50m_b - vdd_50m_a)
let drift_gnd_10m_mv = abs(gnd_10m_b - gnd_10m_a)
let drift_gnd_50m_mv = abs(gnd_50m_b - gnd_50m_a)
print drift_base_mv drift_vdd_10m_mv drift_vdd_50m_mv drift_gnd_10m_mv drift_gnd_50m_mv
let drift_mv = drift_base_mv
if drift_vdd_10m_mv > drift_mv
  let drift_mv = drift_vdd_10m_mv
end
if drift_vdd_50m_mv > drift_mv
  let drift_mv = drift_vdd_50m_mv
end
if drift_gnd_10m_mv > drift_mv
  let drift_mv = drift_gnd_10m_mv
end
if drift_gnd_50m_mv > drift_mv
  let drift_mv = drift_gnd_50m_mv
end

let shift_mv = abs(shift_vdd_10m_mv)
if abs(shift_vdd_50m_mv) > shift_mv
  let shift_mv = abs(shift_vdd_50m_mv)
end
if abs(shift_gnd_10m_mv) > shift_mv
  let shift_mv = abs(shift_gnd_10m_mv)
end
if abs(shift_gnd_50m_mv) > shift_mv
  let shift_mv = abs(shift_gnd_50m_mv)
end
let ripple_pp_mv = pp_vdd_10m_mv
if pp_vdd_50m_mv > ripple_pp_mv
  let ripple_pp_mv = pp_vdd_50m_mv
end
if pp_gnd_10m_mv > ripple_pp_mv
  let ripple_pp_mv = pp_gnd_10m_mv
end
if pp_gnd_50m_mv > ripple_pp_mv
  let ripple_pp_mv = pp_gnd_50m_mv
end
print ripple_pp_mv

* A window whose halves differ by more than 10 uV, or by more than a tenth
* of the largest shift, has not settled, and no figure is given.
let allowed_mv = 0.01
if 0.1*shift_mv > allowed_mv
  let allowed_mv = 0.1*shift_mv
end
if drift_mv < allowed_mv
  print shift_mv
end
.endc
.end
