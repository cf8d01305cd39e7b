* standin_tracking.spice    Buffer with bowed transfer and biased summing devices
* ---------------------------------------------------------------------------

.param track_offset=5m track_slope=2m track_bow=3m
.param vds_ms1=1.0 vds_ms2=1.1 vds_mc1=1.2 vds_mc2=1.3
.param vds_md1=1.4 vds_md2=1.5 vds_mm1=1.6 vds_mm2=1.7

* ---------------------------------------------------------------------------
* Summing devices, each held at a fixed gate and drain voltage
* ---------------------------------------------------------------------------
.subckt standin_summing VDD VSS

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
.ends standin_summing

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

xsumming VDD VSS standin_summing

* The error is taken from mid-supply, where only the offset remains.
BOUT   OUT   VSS   V = v(INP,VSS) + {track_offset} + {track_slope}*(v(INP,VSS) - v(VDD,VSS)/2)
+                      + {track_bow}*(v(INP,VSS) - v(VDD,VSS)/2)*(v(INP,VSS) - v(VDD,VSS)/2)
RBIAS  IBIAS VSS   10k
.ends davit_rail
