Bias start-up bench, 1 ms supply ramp
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/ota.spice

* Supply ramp
* Ten times slower than the start-up bench, so the enable edge that Cstart couples into the
* start-up node is ten times weaker. EN_BIAS is tied to VDD throughout.
Vsupply ramp 0 pwl(0 0 1m {vdd})
Rsupply ramp VDD 1
Vground VSS 0 0

* Reference and its measuring source
Xref VDD VSS VDD iref_out beta_ref
Viref iref_out IREF 0

* Bias generator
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
tran 50n 1.05m 0 200n
wrdata startup.dat v(vdd) i(viref)
.endc

.end
