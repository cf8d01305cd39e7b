* function.sp    Sampled staircase through an hv transmission gate
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3
.param span={vdd-0.4}

* ---------------------------------------------------------------------------
* Supply, reference and trim at mid-code
* ---------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail

* ---------------------------------------------------------------------------
* Staircase, one level every 400 ns, 1 ns edges through 1 kOhm
* ---------------------------------------------------------------------------
VIN    src   0     pwl(0 {0.2}
+ 0.5u {0.2} 0.501u {0.2+0.3*span}
+ 0.9u {0.2+0.3*span} 0.901u {0.2+0.6*span}
+ 1.3u {0.2+0.6*span} 1.301u {0.2+0.9*span}
+ 1.7u {0.2+0.9*span} 1.701u {0.2+1.0*span}
+ 2.1u {0.2+1.0*span} 2.101u {0.2+0.7*span}
+ 2.5u {0.2+0.7*span} 2.501u {0.2+0.4*span}
+ 2.9u {0.2+0.4*span} 2.901u {0.2+0.1*span}
+ 3.3u {0.2+0.1*span} 3.301u {0.2+0.4*span}
+ 3.7u {0.2+0.4*span} 3.701u {0.2+0.7*span})
RSRC   src   inp   1k

* ---------------------------------------------------------------------------
* Sampling clock: track from the start, opening edges at 0.4 us + k 400 ns
* ---------------------------------------------------------------------------
VCLK   clk   0     pulse({vdd} 0 0.399u 1n 1n 99n 400n)
xinv1n clkb  clk   0   0   sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xinv1p clkb  clk   vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xinv2n track clkb  0   0   sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xinv2p track clkb  vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xinv3n hold  track 0   0   sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xinv3p hold  track vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1

* ---------------------------------------------------------------------------
* Transmission gate with half-size dummies on the capacitor side
* ---------------------------------------------------------------------------
xswn   out   track cs  0   sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xswp   out   hold  cs  vdd sg13_hv_pmos w=20u l=0.45u ng=4 m=1
xdmn   cs    hold  cs  0   sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xdmp   cs    track cs  vdd sg13_hv_pmos w=10u l=0.45u ng=2 m=1
CSAMPLE cs   0     5p

.control
set num_threads=1
tran 1n 4.1u
let error = v(cs) - v(inp)
let worst = 0
let sample = 0
while sample < 10
  let at_time = 0.397u + sample*400n
  meas tran held find error at=$&at_time
  if abs(held) > worst
    let worst = abs(held)
  end
  let sample = sample + 1
end
let error_mv = 1000*worst
print error_mv
.endc
.end
