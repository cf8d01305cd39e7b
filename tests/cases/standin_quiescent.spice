* standin_quiescent.spice    Buffer drawing a set steady and pulsed current
* ---------------------------------------------------------------------------

.param quiet_res=2.2k quiet_pulse=1m

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* Supply load
* The pulse train has a 50 % duty cycle and 10 whole periods in the bench's
* 1 us window, so its average is exactly half its height.
RQ     VDD   VSS   {quiet_res}
IQ     VDD   VSS   pulse(0 {quiet_pulse} 0 1n 1n 49n 100n)

EOUT   OUT   VSS   INP   VSS   1
RBIAS  IBIAS VSS   10k
.ends davit_rail
