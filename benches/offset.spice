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

* Start Newton near the answer: 190 dB of loop gain around a self-biased reference makes its
* path fragile at slow. A 1 Tohm shunt on every node and these nodesets help.
.option rshunt=1e12
.nodeset v(out)=0.9 v(xota.v1)=0.7 v(xota.d1)=0.7 v(xota.v2)=0.5 v(xota.v3)=0.5
.nodeset v(vb1)=0.45 v(vb2)=0.2 v(vb3)=1.05 v(vb4)=0.7

.control
* Take the operating point only where the buffer is balanced: the transient fallback
* leaves stages 2 and 3 railed. Each retry starts Newton on another path.
op
let railed = abs(v(out) - v(refsrc)) gt 0.02 or v(xota.v2) lt 0.25 or v(xota.v2) gt v(vdd) - 0.4 or v(xota.v3) lt 0.25 or v(xota.v3) gt v(vdd) - 0.4
if railed
  option gmin = 1e-13
  op
  let railed = abs(v(out) - v(refsrc)) gt 0.02 or v(xota.v2) lt 0.25 or v(xota.v2) gt v(vdd) - 0.4 or v(xota.v3) lt 0.25 or v(xota.v3) gt v(vdd) - 0.4
end
if railed
  option rshunt = 1e11
  op
  let railed = abs(v(out) - v(refsrc)) gt 0.02 or v(xota.v2) lt 0.25 or v(xota.v2) gt v(vdd) - 0.4 or v(xota.v3) lt 0.25 or v(xota.v3) gt v(vdd) - 0.4
end
if railed
  option gmin = 1e-11
  op
  let railed = abs(v(out) - v(refsrc)) gt 0.02 or v(xota.v2) lt 0.25 or v(xota.v2) gt v(vdd) - 0.4 or v(xota.v3) lt 0.25 or v(xota.v3) gt v(vdd) - 0.4
end
if railed
  echo Error: no operating point with the buffer balanced
end
let vos_mv = 1000*(v(out) - v(refsrc))
print vos_mv
.endc
.end
