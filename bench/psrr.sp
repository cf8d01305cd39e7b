* psrr.sp    Supply rejection from VDD and ground, unity gain
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3 level=0.5

* ---------------------------------------------------------------------------
* Supplies with ripple sources
* ---------------------------------------------------------------------------
VDD    vdd   0     dc {vdd} ac 1
VSS    vss   0     dc 0 ac 0
IBIAS  vdd   ibias 10u
xdut   vdd vss inp out out ibias vdd vss vss vss vss vss davit_rail

* ---------------------------------------------------------------------------
* Input and load, both referred to the board ground
* ---------------------------------------------------------------------------
VIN    src   0     {0.2 + level*(vdd - 0.4)}
RSRC   src   inp   1k
CLOAD  out   0     5p

.control
set num_threads=1
ac dec 20 1k 10meg
let gain_vdd = db(v(out))
meas ac gain_vdd_100k find gain_vdd at=100k
meas ac gain_vdd_1m   find gain_vdd at=1meg
let psrr_vdd_db      = 0 - gain_vdd_100k
let psrr_vdd_1mhz_db = 0 - gain_vdd_1m
print psrr_vdd_db psrr_vdd_1mhz_db

alter vdd acmag=0
alter vss acmag=1
ac dec 20 1k 10meg
let gain_gnd = db(v(out))
meas ac gain_gnd_100k find gain_gnd at=100k
meas ac gain_gnd_1m   find gain_gnd at=1meg
let psrr_gnd_db      = 0 - gain_gnd_100k
let psrr_gnd_1mhz_db = 0 - gain_gnd_1m
print psrr_gnd_db psrr_gnd_1mhz_db
.endc
.end
