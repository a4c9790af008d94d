* load_step: load current on VREF stepping by 100 uA each way while the macro holds in the run step
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/sampler.spice
.include ip/ota.spice
.include ip/th_analog.spice
.include benches/run_enables.spice

* supply, reference through its source impedance
vdd vdd 0 {vdd}
vref_src refsrc 0 0.9
rsrc refsrc refin 10k

* one refresh from 1 to 3 us, then hold
vsmp smp_in 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)

xdut vdd 0 refin vref en_bias osc_en en_ota smp en_out wclk th_analog

* decoupling load with its ESR; VREF and the hold node start at the reference
resr vref load {esr}
cload load 0 {cload}
.ic v(load)=0.9 v(vref)=0.9 v(xdut.vhold)=0.9
.nodeset v(xdut.xota.v1)=0.72 v(xdut.xota.d1)=0.72 v(xdut.xota.v2)=0.6 v(xdut.xota.v3)={vdd-0.55} v(xdut.xota.v4)=0.55

* load current with 10 ns edges, drawn out of VREF from 30 to 50 us and returned from 70 to 90 us
* Each level lasts 20 us: 10 us to recover, then the ripple window, then the settled level.
iload vref 0 pwl(0 0 30u 0 30.01u 100u 50u 100u 50.01u 0 70u 0 70.01u -100u 90u -100u 90.01u 0)

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(refsrc) @iload[current]
* A 5 ns step holds 18 points in a period of the 7 to 11 MHz inner-loop oscillation, which a
* 20 ns step reads 10% low.
tran 5n 110u 0 5n
wrdata load_step.dat v(vref) v(refsrc) @iload[current]
.endc
.end
