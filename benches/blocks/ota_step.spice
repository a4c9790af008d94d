* ota_step: buffer in unity gain, 1 mV input step, ringing of the inner loops
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/ota.spice

* supply, reference stepping 1 mV at 5 us
vdd vdd 0 {vdd}
vref_src refsrc 0 pwl(0 0.9 5u 0.9 5.01u 0.901)
rsrc refsrc inp 10k

* bias chain and buffer
xbeta vdd 0 vdd iref beta_ref
xbias vdd 0 vdd iref vb1 vb2 vb3 vb4 iosc bias_gen
xota vdd 0 vdd vdd vb1 vb2 vb3 vb4 inp out out ota
resr out load {esr}
cload load 0 {cload}
.nodeset v(out)=0.9 v(xota.v1)=0.72 v(xota.d1)=0.72 v(xota.v2)=0.6 v(xota.v3)={vdd-0.55} v(xota.v4)=0.55

.control
save v(out)
tran 2n 30u 0 5n
* A stable buffer has settled by 20 us; an inner-loop oscillation keeps a few mV peak to peak.
meas tran ripple pp v(out) from=20u to=30u
let ripple_mv = ripple*1000
print ripple_mv
.endc
.end
