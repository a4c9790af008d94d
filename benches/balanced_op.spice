* balanced_op: operating point of the unity-gain buffer, retried until it is balanced

* The including deck names its supply vdd, its source refsrc, the buffer output out and
* the buffer xota, because the balance test below reads those nodes.

* Start Newton near the answer: 140 dB of loop gain around a self-biased reference makes its
* path fragile at slow. A 1 Tohm shunt on every node and these nodesets help. The output gates
* v3 and v4 sit an lvt gate drive from their rails.
.option rshunt=1e12
.nodeset v(out)=0.9 v(xota.v1)=0.72 v(xota.d1)=0.72 v(xota.v2)=0.6 v(xota.v3)={vdd-0.55} v(xota.v4)=0.55
.nodeset v(vb1)=0.45 v(vb2)=0.2 v(vb3)=1.05 v(vb4)=0.7

.control
* Take the operating point only where the buffer is balanced: the transient fallback
* leaves stages 2 and 3 railed. Each retry starts Newton on another path. A run that is
* still railed quits here with an error, before the deck writes any record or figure.
let railed = 1
foreach setting gmin=1e-12 gmin=1e-13 rshunt=1e11 gmin=1e-11
  if railed
    option $setting
    op
    let railed = abs(v(out) - v(refsrc)) gt 0.02 or v(xota.v2) lt 0.25 or v(xota.v2) gt v(vdd) - 0.4 or v(xota.v3) lt 0.1 or v(xota.v3) gt v(vdd) - 0.1 or v(xota.v4) lt 0.1 or v(xota.v4) gt v(vdd) - 0.1
    if railed
      echo balanced_op: railed with $setting
    end
  end
end
if railed
  echo Error: no operating point with the buffer balanced after every retry
  quit 1
end
.endc
