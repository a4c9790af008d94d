* loop: buffer loop gain, Tian probe at the feedback input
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

* buffer in unity gain, loop broken between OUT and INN
xota vdd 0 vdd vdd vb1 vb2 vb3 vb4 inp inn out ota
vprobe out inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* decoupling load with its ESR
resr out load {esr}
cload load 0 {cload}

.include benches/balanced_op.spice

.control
set wr_singlescale
set wr_vecnames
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
