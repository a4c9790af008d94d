* offset: buffer input offset in unity gain, one mismatch sample a run
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/ota.spice

* supply and reference
vdd vdd 0 {vdd}
vref_src refsrc 0 0.9
rsrc refsrc inp 10k

* bias chain, enabled
xbeta vdd 0 vdd iref beta_ref
xbias vdd 0 vdd iref vb1 vb2 vb3 vb4 iosc bias_gen

* buffer in unity gain with its load
xota vdd 0 vdd vdd vb1 vb2 vb3 vb4 inp out out ota
resr out load {esr}
cload load 0 {cload}

.include benches/balanced_op.spice

.control
let vos_mv = 1000*(v(out) - v(refsrc))
print vos_mv
.endc
.end
