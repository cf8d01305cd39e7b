* standin_loop_resonance.spice    Buffer with a resonance far above its bandwidth
* ---------------------------------------------------------------------------

.param loop_dc_gain=2e4 loop_pole1=1k allpass1=60meg allpass2=150meg allpass3=150meg
.param ring_freq=200meg ring_damping=0.03

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Dominant pole
GA     VSS   a     INP   INN   1m
RA     a     VSS   {loop_dc_gain/1m}
CA     a     VSS   {1m/(6.2831853072*loop_dc_gain*loop_pole1)}

* Three all-pass sections, (1 - s/a)/(1 + s/a) each
* They add phase lag without loss of gain, so the phase passes -180 degrees
* first and -540 degrees later at the resonance.
EA     a1    VSS   a     VSS   1
R1     a1    l1    1k
C1     l1    VSS   {1/(6.2831853072*1k*allpass1)}
B1     p1    VSS   V = 2*v(l1,VSS) - v(a1,VSS)
R2     p1    l2    1k
C2     l2    VSS   {1/(6.2831853072*1k*allpass2)}
B2     p2    VSS   V = 2*v(l2,VSS) - v(p1,VSS)
R3     p2    l3    1k
C3     l3    VSS   {1/(6.2831853072*1k*allpass3)}
B3     p3    VSS   V = 2*v(l3,VSS) - v(p2,VSS)

* Series RLC resonance around a 1 pF capacitor
RRING  p3    r1    {2*ring_damping/(6.2831853072*ring_freq*1p)}
LRING  r1    r2    {1/((6.2831853072*ring_freq)**2*1p)}
CRING  r2    VSS   1p

* Output
EOUT   o     VSS   r2    VSS   1
ROUT   o     OUT   100
RINN   INN   VSS   100
RBIAS  IBIAS VSS   10k
.ends davit_rail
