* noise.sp    Input and output noise in unity gain
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3 level=0.5

* KLU does not support .noise, so the Sparse 1.3 solver is selected.
.option sparse

* ---------------------------------------------------------------------------
* Supply, reference and trim at mid-code
* ---------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail

* ---------------------------------------------------------------------------
* Input level and load
* ---------------------------------------------------------------------------
* The source resistor is noiseless, so all the noise is the buffer's own.
VIN    src   0     dc {0.2 + level*(vdd - 0.4)} ac 1
RSRC   src   inp   1k noisy=0
CLOAD  out   0     5p

.control
set num_threads=1

* The last argument asks for each device's spectrum.
noise v(out) vin dec 50 1 100meg 1

* Input-referred density at 100 kHz
* inoise_spectrum is the output density over the closed-loop gain from VIN.
setplot noise1
let hertz = real(frequency)
let index = 0
while hertz[index + 1] < 100k
  let index = index + 1
end
let fraction = (log10(100k) - log10(hertz[index]))/(log10(hertz[index + 1]) - log10(hertz[index]))
let density = inoise_spectrum[index] + fraction*(inoise_spectrum[index + 1] - inoise_spectrum[index])
let noise_in_nv = 1e9*density

* Integrated output noise, 1 Hz to 100 MHz
let noise_out_uv = 1e6*noise2.onoise_total

* Share of the lower mirror's rppd degeneration
* ngspice's per-device totals in noise2 are wrong for OSDI devices, so the
* spectra are integrated here. A missing spectrum stops the run.
let rppd_power = integ(onoise_n.xdut.xsumming.xr1.nr1^2 + onoise_n.xdut.xsumming.xr2.nr1^2)
let noise_rppd_uv = 1e6*sqrt(rppd_power[length(rppd_power) - 1])
print noise_in_nv noise_out_uv noise_rppd_uv

* Every device's output spectrum, for the blocks' shares (davit/noise.py)
setplot noise1
write noise_spectra.raw
.endc
.end
