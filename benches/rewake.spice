* rewake: macro with its gate-level sequencer, wake, power-down from run, wake again
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/sampler.spice
.include ip/ota.spice
.include ip/th_analog.spice
.include ip/th_top.spice

* supply, reference through its source impedance
vdd vdd 0 {vdd}
vref_src refsrc 0 0.9
rsrc refsrc refin 10k

* released at 1 us, down again from 24 to 32 us; sample clock idle low
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 24u 0 24.01u {vdd} 32u {vdd} 32.01u 0)
rpd pd_src pd 100
vsclk sclk_src 0 0
rsclk sclk_src sclk 100

xdut vdd 0 refin sclk pd vref th_top

* decoupling load with its ESR, precharged 100 mV low; hold node discharged
resr vref load {esr}
cload load 0 {cload}
.ic v(load)=0.8 v(vref)=0.8 v(xdut.xana.vhold)=0

* Gear integration and a 1 ns step limit: with the trapezoidal rule, or with steps of 20 ns, the
* flip-flops of the transistor-level sequencer changed state away from clock edges, and with steps
* of 2 ns they still left their sequence during the buffer's output step
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(vref) i(vdd)
tran 1n 55u 0 1n
wrdata rewake.dat v(pd) v(vref) i(vdd)
.endc
.end
