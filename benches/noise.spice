* noise: output noise of the buffer in unity gain, with the kT/C of the hold capacitor beside it
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/ota.spice

* supply and reference
* The source resistor is silent, because in hold the buffer's input is Ch, whose sampled noise
* is the kT/C printed below. Its 12.9 nV/rtHz would otherwise be counted twice.
vdd vdd 0 {vdd}
vref_src refsrc 0 dc 0.9 ac 1
rsrc refsrc inp 10k noisy=0

* bias chain, enabled
xbeta vdd 0 vdd iref beta_ref
xbias vdd 0 vdd iref vb1 vb2 vb3 vb4 iosc bias_gen

* buffer in unity gain with its load
xota vdd 0 vdd vdd vb1 vb2 vb3 vb4 inp out out ota
resr out load {esr}
cload load 0 {cload}

* RD1's poly resistor and a plain one, fed 1 uA to read their values, to show that res_high_po makes noise
vpoly poly_end 0 dc 0 ac 1
xpoly poly_end poly 0 sky130_fd_pr__res_high_po w=0.35 l=754
ipoly 0 poly 1u
vplain plain_end 0 dc 0 ac 1
rplain plain_end plain 100k
iplain 0 plain 1u

.include benches/balanced_op.spice

* KLU gives wrong .noise results
.option sparse

.control
set wr_singlescale
set wr_vecnames
set operating = $curplot
let poly_ohm = v(poly)/1u
let plain_ohm = v(plain)/1u

* buffer output from 10 Hz to 1 MHz, 1 kHz being point 40
noise v(out) vref_src dec 20 10 1meg
let total = onoise_total
setplot noise1
if abs(frequency[40] - 1e3) gt 1e-3
  echo Error: point 40 of the noise sweep is not at 1 kHz
  quit 1
end
wrdata noise.dat onoise_spectrum

* each resistor alone at 1 kHz and without current, so that only its thermal noise is left;
* density squared over R is 4kT for both when the poly one is noisy
alter ipoly dc = 0
alter iplain dc = 0
noise v(poly) vpoly lin 2 1k 2k
noise v(plain) vplain lin 2 1k 2k
let poly_power = noise3.onoise_spectrum[0]^2/{$operating}.poly_ohm
let plain_power = noise5.onoise_spectrum[0]^2/{$operating}.plain_ohm

* figures, with the kT/C of the nominal 5 pF hold capacitor at this temperature
let noise_1k_nv = 1e9*noise1.onoise_spectrum[40]
let noise_rms_uv = 1e6*noise2.total
let ktc_uv = 1e6*sqrt(1.380649e-23*($temp + 273.15)/5e-12)
let held_uv = sqrt(noise_rms_uv^2 + ktc_uv^2)
let poly_noise_ratio = poly_power/plain_power
print noise_1k_nv noise_rms_uv ktc_uv held_uv poly_noise_ratio
.endc
.end
