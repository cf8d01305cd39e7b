* standin_noise.spice    Buffer whose noise is a resistor and two rppd
* ---------------------------------------------------------------------------

.param noise_res=10k rppd_gain=0

* ---------------------------------------------------------------------------
* Degeneration resistors, open at one end so each shows its own 4kTR
* ---------------------------------------------------------------------------
.subckt standin_summing VSS S1 S2
xr1    S1    VSS   VSS   rppd w=2u l=10u m=1 b=0
xr2    S2    VSS   VSS   rppd w=2u l=5u m=1 b=0
.ends standin_summing

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

xsumming VSS s1 s2 standin_summing

* The series resistor and the bench's 5 pF filter the input and all the noise alike.
BBUF   b     VSS   V = v(INP,VSS) + {rppd_gain}*(v(s1,VSS) + v(s2,VSS))
RNOISE b     OUT   {noise_res}
RBIAS  IBIAS VSS   10k
.ends davit_rail
