* wake: release from power-down, wake-up, then one settled refresh period
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/sampler.spice
.include ip/ota.spice
.include ip/th_analog.spice
.include benches/seq_cosim.spice

* supply, reference through its source impedance
vdd vdd 0 {vdd}
vref_src refsrc 0 0.9
rsrc refsrc refin 10k

* power-down released at 1 us, refresh pulses at 30 us and 130 us
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pd_src pd 100
vsclk sclk_src 0 pulse(0 {vdd} 30u 10n 10n 2u 100u)
rsclk sclk_src sclk 100

* sequencer RTL behind kit buffers, and the analog blocks
xseq vdd 0 pd sclk wclk en_bias osc_en en_ota smp en_out wake_seq_rtl
xdut vdd 0 refin vref en_bias osc_en en_ota smp en_out wclk th_analog

* decoupling load with its ESR, precharged 100 mV low; hold node discharged
resr vref load {esr}
cload load 0 {cload}
.ic v(load)=0.8 v(vref)=0.8 v(xdut.vhold)=0

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(sclk) v(smp) v(vref) v(refsrc) i(vdd) v(en_bias) v(en_ota) v(en_out)
tran 10n 130u 0 20n
wrdata wake.dat v(pd) v(sclk) v(smp) v(vref) v(refsrc) i(vdd) v(en_bias) v(en_ota) v(en_out)
.endc
.end
