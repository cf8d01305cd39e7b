* tracking.sp    Tracking error over the input range, 10 kOhm load
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3

* ---------------------------------------------------------------------------
* Supply, reference and trim at mid-code
* ---------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail

* ---------------------------------------------------------------------------
* Input sweep source and load to mid-supply
* ---------------------------------------------------------------------------
VIN    src   0     {vdd/2}
RSRC   src   inp   1k
VMID   mid   0     {vdd/2}
RLOAD  out   mid   10k
CLOAD  out   0     5p

.save v(vdd) v(inp) v(out)
.save @n.xdut.xsumming.xms1.nsg13_hv_pmos[vds] @n.xdut.xsumming.xms1.nsg13_hv_pmos[vdss]
.save @n.xdut.xsumming.xms2.nsg13_hv_pmos[vds] @n.xdut.xsumming.xms2.nsg13_hv_pmos[vdss]
.save @n.xdut.xsumming.xmc1.nsg13_hv_pmos[vds] @n.xdut.xsumming.xmc1.nsg13_hv_pmos[vdss]
.save @n.xdut.xsumming.xmc2.nsg13_hv_pmos[vds] @n.xdut.xsumming.xmc2.nsg13_hv_pmos[vdss]
.save @n.xdut.xsumming.xmd1.nsg13_hv_nmos[vds] @n.xdut.xsumming.xmd1.nsg13_hv_nmos[vdss]
.save @n.xdut.xsumming.xmd2.nsg13_hv_nmos[vds] @n.xdut.xsumming.xmd2.nsg13_hv_nmos[vdss]
.save @n.xdut.xsumming.xmm1.nsg13_hv_nmos[vds] @n.xdut.xsumming.xmm1.nsg13_hv_nmos[vdss]
.save @n.xdut.xsumming.xmm2.nsg13_hv_nmos[vds] @n.xdut.xsumming.xmm2.nsg13_hv_nmos[vdss]
.save @n.xdut.xsumming.xmfp.nsg13_hv_pmos[vds] @n.xdut.xsumming.xmfp.nsg13_hv_pmos[vdss]
.save @n.xdut.xinput.xmn1.nsg13_hv_nmos[gm] @n.xdut.xinput.xmp1.nsg13_hv_pmos[gm]
.save @n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids] @n.xdut.xoutput.xmno.nsg13_hv_nmos[ids]
.save @n.xdut.xoutput.xmfp.nsg13_hv_pmos[ids] @n.xdut.xoutput.xmfn.nsg13_hv_nmos[ids]
.save @n.xdut.xsumming.xmfp.nsg13_hv_pmos[ids] @n.xdut.xsumming.xmfn.nsg13_hv_nmos[ids]

.control
set num_threads=1
op
let error_mid = v(out) - v(inp)
let sweep_end = v(vdd) - 0.2
dc vin 0.2 $&sweep_end 0.02
let error = v(out) - v(inp) - op1.error_mid
let tracking_mv = 1000*vecmax(abs(error))

* Saturation margin of the summing stacks
let margin = 10
let room = vecmin(abs(@n.xdut.xsumming.xms1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsumming.xms1.nsg13_hv_pmos[vdss]))
if room < margin
  let margin = room
end
let room = vecmin(abs(@n.xdut.xsumming.xms2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsumming.xms2.nsg13_hv_pmos[vdss]))
if room < margin
  let margin = room
end
let room = vecmin(abs(@n.xdut.xsumming.xmc1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsumming.xmc1.nsg13_hv_pmos[vdss]))
if room < margin
  let margin = room
end
let room = vecmin(abs(@n.xdut.xsumming.xmc2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsumming.xmc2.nsg13_hv_pmos[vdss]))
if room < margin
  let margin = room
end
let room = vecmin(abs(@n.xdut.xsumming.xmd1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsumming.xmd1.nsg13_hv_nmos[vdss]))
if room < margin
  let margin = room
end
let room = vecmin(abs(@n.xdut.xsumming.xmd2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsumming.xmd2.nsg13_hv_nmos[vdss]))
if room < margin
  let margin = room
end
let room = vecmin(abs(@n.xdut.xsumming.xmm1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsumming.xmm1.nsg13_hv_nmos[vdss]))
if room < margin
  let margin = room
end
let room = vecmin(abs(@n.xdut.xsumming.xmm2.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsumming.xmm2.nsg13_hv_nmos[vdss]))
if room < margin
  let margin = room
end
* The replica PMOS drain sits a diode above Y1, which leaves it the least room near 0.2 V.
let room = vecmin(abs(@n.xdut.xsumming.xmfp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsumming.xmfp.nsg13_hv_pmos[vdss]))
if room < margin
  let margin = room
end
let headroom_mv = 1000*margin
print tracking_mv headroom_mv

* Input transconductance with one pair alone
* Only the PMOS pair conducts at 0.2 V and only the NMOS pair at VDD - 0.2 V.
let last = length(v(inp)) - 1
let gm_p_only_us = 1e6*@n.xdut.xinput.xmp1.nsg13_hv_pmos[gm][0]
let gm_n_only_us = 1e6*@n.xdut.xinput.xmn1.nsg13_hv_nmos[gm][last]
let gm_larger = (gm_p_only_us + gm_n_only_us + abs(gm_p_only_us - gm_n_only_us))/2
let gm_spread_pct = 100*abs(gm_p_only_us - gm_n_only_us)/gm_larger
print gm_p_only_us gm_n_only_us gm_spread_pct

* Class-AB currents with the load
let source = abs(@n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids])
let sink = abs(@n.xdut.xoutput.xmno.nsg13_hv_nmos[ids])
let smaller = (source + sink - abs(source - sink))/2
let iout_low_ua = 1e6*vecmin(smaller)
let float_p_min_ua = 1e6*vecmin(abs(@n.xdut.xoutput.xmfp.nsg13_hv_pmos[ids]))
let float_n_min_ua = 1e6*vecmin(abs(@n.xdut.xoutput.xmfn.nsg13_hv_nmos[ids]))
let replica_p_min_ua = 1e6*vecmin(abs(@n.xdut.xsumming.xmfp.nsg13_hv_pmos[ids]))
let replica_n_min_ua = 1e6*vecmin(abs(@n.xdut.xsumming.xmfn.nsg13_hv_nmos[ids]))
let floating_least_ua = float_p_min_ua
if float_n_min_ua < floating_least_ua
  let floating_least_ua = float_n_min_ua
end
if replica_p_min_ua < floating_least_ua
  let floating_least_ua = replica_p_min_ua
end
if replica_n_min_ua < floating_least_ua
  let floating_least_ua = replica_n_min_ua
end
print iout_low_ua float_p_min_ua float_n_min_ua replica_p_min_ua replica_n_min_ua floating_least_ua

* Output quiescent current without the load
* With no load current the output PMOS carries the NMOS's current too.
alter rload 1e12
let sweep_end = v(vdd)[0] - 0.2
dc vin 0.2 $&sweep_end 0.02
let quiet = abs(@n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids])
let iq_out_min_ua = 1e6*vecmin(quiet)
let iq_out_max_ua = 1e6*vecmax(quiet)
let iq_out_ratio = iq_out_max_ua/iq_out_min_ua
print iq_out_min_ua iq_out_max_ua iq_out_ratio
.endc
.end
