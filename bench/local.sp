* local.sp    Output stage's local loop, at rest and slewing
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3
.param mid={vdd/2} cload=5p

* Each Miller capacitor is a 61.5 um square cap_cmim in davit_output, about
* 5.7 pF at the kit's 1.5 fF/um2. The value sets only the load current of a
* frozen slew, so it is left approximate and is not moved with the corner.
.param cmiller=5.7p

* ---------------------------------------------------------------------------
* Supply, reference and trim at mid-code
* ---------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp inn out ibias vdd 0 0 0 0 0 davit_rail

* ---------------------------------------------------------------------------
* Global loop opened
* ---------------------------------------------------------------------------
* INN stays at mid-supply and VSTEER moves INP by a volt either way, which
* steers both input pairs fully, as in the slew of a 2 V step.
VINN   inn    0      {mid}
VINP   centre 0      {mid}
VSTEER inp    centre 0

* ---------------------------------------------------------------------------
* Output held and load
* ---------------------------------------------------------------------------
* The inductor holds OUT at mid-supply at DC and is open over the sweep
* (6 GOhm at 1 MHz).
VHOLD  hold  0     {mid}
LHOLD  hold  held  1e3
VSENSE held  out   0
CLOAD  out   0     {cload}

* ---------------------------------------------------------------------------
* Slewing currents
* ---------------------------------------------------------------------------
* v(slew) is the current of each Miller capacitor, in amperes. The servo
* moves it until the output stage's current is shared by the two Miller
* capacitors and the load as in a slew, and leaves a hundredth of v(slew) in
* the inductor. The 1 F filter holds it fixed over the AC sweeps.
RSERVO servo 0        1
BSERVO 0     servo    I = 100*i(vsense)
RSLEW  servo slew     1meg
CSLEW  slew  0        1
BFT2   out   xdut.ft2 I = v(slew)
BFB2   out   xdut.fb2 I = v(slew)
BLOAD  out   0        I = v(slew)*{cload/cmiller}

* ---------------------------------------------------------------------------
* Current injection at the gate breaks
* ---------------------------------------------------------------------------
* The voltage injection is the AC of the probes VPGP and VPGN in the DUT.
IPGP   0     xdut.gp  dc 0 ac 0
IPGN   0     xdut.gn  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* States and breaks
* Each sweep writes its own file, read by davit/local.py. The return side
* of a break is the summing stage's net (gp, gn), the driven side the output
* leaf's (gpo, gno).
set steps = ( 0 -1 1 )
foreach state rest fall rise
  alter vsteer dc = $steps[1]
  op
  let miller_ua = 1e6*v(slew)
  echo "$state: $&miller_ua uA in each Miller capacitor"

  foreach gate gp gn
    alter v.xdut.vp$gate acmag=1
    ac dec 200 1meg 10g
    wrdata local_{$gate}_voltage_$state v(xdut.$gate) v(xdut.{$gate}o)
    alter v.xdut.vp$gate acmag=0

    alter ip$gate acmag=1
    ac dec 200 1meg 10g
    wrdata local_{$gate}_current_$state i(v.xdut.vp$gate)
    alter ip$gate acmag=0
  end
  shift steps
end
.endc
.end
