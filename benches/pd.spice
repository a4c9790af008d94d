* pd: power-down current and VREF droop, macro with its gate-level sequencer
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

* power-down held, sample clock idle low
vpd pd_src 0 {vdd}
rpd pd_src pd 100
vsclk sclk_src 0 0
rsclk sclk_src sclk 100

xdut vdd 0 refin sclk pd vref th_top

* decoupling load with its ESR; VREF and the hold node start at the reference
resr vref load {esr}
cload load 0 {cload}
.ic v(load)=0.9 v(vref)=0.9 v(xdut.xana.vhold)=0.9

* Gear integration: the transistor-level flip-flops misbehave under the trapezoidal rule
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vdd)
tran 10n 50u 0 200n
wrdata pd.dat v(vref) i(vdd)
.endc
.end
