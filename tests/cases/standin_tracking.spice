* standin_tracking.spice    Buffer with bowed transfer and biased summing devices
* ---------------------------------------------------------------------------

.param track_offset=5m track_slope=2m track_bow=3m
.param vds_ms1=1.0 vds_ms2=1.1 vds_mc1=1.2 vds_mc2=1.3
.param vds_md1=1.4 vds_md2=1.5 vds_mm1=1.6 vds_mm2=1.7
.param iq_mid=150u iq_bow=0.5 cut_p=0.2 cut_n=0.1
.param float_p=40u float_p_slope=10u float_n=45u float_n_slope=-10u
.param replica_p=35u replica_p_slope=5u replica_n=30u replica_n_slope=-5u
.param pair_n_low=1u pair_n_high=40u pair_p_low=40u pair_p_high=1u

* Input level from -1 at 0.2 V to 1 at VDD - 0.2 V
.func swing(vin, vsupply) {(vin - vsupply/2)/(vsupply/2 - 0.2)}

* ---------------------------------------------------------------------------
* Summing devices, each held at a fixed gate and drain voltage
* ---------------------------------------------------------------------------
.subckt standin_summing VDD VSS INP

VGP    VDD   gp    1.2
VGN    gn    VSS   1.2

* 10u/1u gives a Vdsat near 0.4 V at |Vgs| = 1.2 V.
xms1   dms1  gp    VDD   VDD   sg13_hv_pmos w=10u l=1u ng=1
xms2   dms2  gp    VDD   VDD   sg13_hv_pmos w=10u l=1u ng=1
xmc1   dmc1  gp    VDD   VDD   sg13_hv_pmos w=10u l=1u ng=1
xmc2   dmc2  gp    VDD   VDD   sg13_hv_pmos w=10u l=1u ng=1
xmd1   dmd1  gn    VSS   VSS   sg13_hv_nmos w=10u l=1u ng=1
xmd2   dmd2  gn    VSS   VSS   sg13_hv_nmos w=10u l=1u ng=1
xmm1   dmm1  gn    VSS   VSS   sg13_hv_nmos w=10u l=1u ng=1
xmm2   dmm2  gn    VSS   VSS   sg13_hv_nmos w=10u l=1u ng=1

VDMS1  VDD   dms1  {vds_ms1}
VDMS2  VDD   dms2  {vds_ms2}
VDMC1  VDD   dmc1  {vds_mc1}
VDMC2  VDD   dmc2  {vds_mc2}
VDMD1  dmd1  VSS   {vds_md1}
VDMD2  dmd2  VSS   {vds_md2}
VDMM1  dmm1  VSS   {vds_mm1}
VDMM2  dmm2  VSS   {vds_mm2}

* Replica floating pair, diode-connected, each fed a current linear in the input level
xmfp   dfp   dfp   VDD   VDD   sg13_hv_pmos w=10u l=1u ng=1
xmfn   dfn   dfn   VSS   VSS   sg13_hv_nmos w=10u l=1u ng=1
BFP    dfp   VSS   I = {replica_p} + {replica_p_slope}*swing(v(INP,VSS), v(VDD,VSS))
BFN    VDD   dfn   I = {replica_n} + {replica_n_slope}*swing(v(INP,VSS), v(VDD,VSS))
.ends standin_summing

* ---------------------------------------------------------------------------
* Input pairs, one diode-connected device each, fed a current linear in the input level
* ---------------------------------------------------------------------------
.subckt standin_input VDD VSS INP
xmn1   dn    dn    VSS   VSS   sg13_hv_nmos w=10u l=1u ng=1
xmp1   dp    dp    VDD   VDD   sg13_hv_pmos w=10u l=1u ng=1
BN     VDD   dn    I = {pair_n_low} + ({pair_n_high} - {pair_n_low})*(swing(v(INP,VSS), v(VDD,VSS)) + 1)/2
BP     dp    VSS   I = {pair_p_low} + ({pair_p_high} - {pair_p_low})*(swing(v(INP,VSS), v(VDD,VSS)) + 1)/2
.ends standin_input

* ---------------------------------------------------------------------------
* Output stage, diode-connected devices fed set currents
* ---------------------------------------------------------------------------
.subckt standin_output VDD VSS INP LOAD

* LOAD carries the output current in volts per ampere, positive when sourcing.
* Each output device carries the quiescent current, plus the load current
* that it delivers, less cut_p or cut_n times the load current of the other.
xmpo   dpo   dpo   VDD   VDD   sg13_hv_pmos w=10u l=1u ng=1
xmno   dno   dno   VSS   VSS   sg13_hv_nmos w=10u l=1u ng=1
BPO    dpo   VSS   I = {iq_mid}*(1 + {iq_bow}*swing(v(INP,VSS), v(VDD,VSS))**2)
+                      + uramp(v(LOAD,VSS)) - {cut_p}*uramp(-v(LOAD,VSS))
BNO    VDD   dno   I = {iq_mid}*(1 + {iq_bow}*swing(v(INP,VSS), v(VDD,VSS))**2)
+                      + uramp(-v(LOAD,VSS)) - {cut_n}*uramp(v(LOAD,VSS))

* Floating pair
xmfp   dfp   dfp   VDD   VDD   sg13_hv_pmos w=10u l=1u ng=1
xmfn   dfn   dfn   VSS   VSS   sg13_hv_nmos w=10u l=1u ng=1
BFP    dfp   VSS   I = {float_p} + {float_p_slope}*swing(v(INP,VSS), v(VDD,VSS))
BFN    VDD   dfn   I = {float_n} + {float_n_slope}*swing(v(INP,VSS), v(VDD,VSS))
.ends standin_output

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

xinput   VDD VSS INP standin_input
xsumming VDD VSS INP standin_summing
xoutput  VDD VSS INP load standin_output

* The error is taken from mid-supply, where only the offset remains.
BOUT   o     VSS   V = v(INP,VSS) + {track_offset} + {track_slope}*(v(INP,VSS) - v(VDD,VSS)/2)
+                      + {track_bow}*(v(INP,VSS) - v(VDD,VSS)/2)*(v(INP,VSS) - v(VDD,VSS)/2)
VSENSE o     OUT   0
HLOAD  load  VSS   VSENSE 1
RBIAS  IBIAS VSS   10k
.ends davit_rail
