* loop: buffer loop gain, Tian probe at the feedback input
.param vdd=1.8 cload=4.7n esr=5m iload=0

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/ota.spice

* supply and reference, with a sense source on the buffer's own supply pin
vdd vdd 0 {vdd}
vdd_buffer vdd vdd_ota 0
vref_src refsrc 0 0.9
rsrc refsrc inp 10k

* bias chain, enabled
xbeta vdd 0 vdd iref beta_ref
xbias vdd 0 vdd iref vb1 vb2 vb3 vb4 iosc bias_gen

* buffer in unity gain, loop broken between OUT and INN
xota vdd_ota 0 vdd vdd vb1 vb2 vb3 vb4 inp inn out ota
vprobe out inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* decoupling load with its ESR, and a DC load current drawn out of VREF
resr out load {esr}
cload load 0 {cload}
iload out 0 dc {iload}

.include benches/balanced_op.spice

.control
set wr_singlescale
set wr_vecnames

* buffer supply current at the balanced operating point
let idd_buffer_ua = 1e6*i(vdd_buffer)
print idd_buffer_ua

alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1e-6 1e9
let vx1 = v(inn)
let iv1 = i(vprobe)
* the plot's name depends on how many operating points were tried
set first = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1e-6 1e9
let delta = v(inn)*{$first}.iv1 - {$first}.vx1*i(vprobe)
let loop_gain = (i(vprobe) - delta)/(delta - 1 - i(vprobe))
let gain_re = real(loop_gain)
let gain_im = imag(loop_gain)
wrdata loop.dat gain_re gain_im
.endc
.end
