Bias start-up bench
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/ota.spice

* Supply ramp
* The ramp source has 1 ohm of output resistance, and EN_BIAS is tied to VDD throughout.
Vsupply ramp 0 pwl(0 0 100u {vdd})
Rsupply ramp VDD 1
Vground VSS 0 0

* Reference and its measuring source
Xref VDD VSS VDD iref_out beta_ref
Viref iref_out IREF 0

* Bias generator
* IOSC is left open, as with the wake clock stopped.
Xgen VDD VSS VDD IREF VB1 VB2 VB3 VB4 IOSC bias_gen

* OTA load in unity gain
Vin in VSS 0.9
Rin in INP 10k
xota VDD VSS VDD VDD VB1 VB2 VB3 VB4 INP OUT OUT ota
Resr OUT load {esr}
Cload load VSS {cload}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(viref)
tran 50n 150u
wrdata startup.dat v(vdd) i(viref)
.endc

.end
