Sampler step bench

.param vdd=1.8
.include ip/sampler.spice

* Supplies
Vdd vdd 0 {vdd}
Vsmp vdds 0 {vdd}

* Reference through 10 kohm
Vref refsrc 0 0.9
Rsrc refsrc refin 10k

* Sample clock
* A wake sample of 2.1 us, then one settled refresh of 2 us at 101 us.
Vclk clk 0 pwl(0 0 1u 0 1.002u {vdd} 3.1u {vdd} 3.102u 0 101u 0 101.002u {vdd} 103u {vdd} 103.002u 0)
Xbuf clk 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2

* Device under test
Xdut vdds 0 smp refin vhold sampler

* OTA input device as load
Vload_d load_d 0 1.5
Vload_s load_s 0 0.5
XMload load_d vhold load_s 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1.7 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* Start the hold node 0.1 V low
.ic v(vhold)=0.8

* Tighten the tolerance
* The injection is about 1e-4 of VHOLD, and at the default reltol the charge error of one edge is larger than that.
.options reltol=1e-5

.save v(vhold) v(refsrc) i(vsmp)
.tran 10n 104u

* Tracking at the end of the wake sample
.meas tran v_source find v(refsrc) at=3.1u
.meas tran v_track find v(vhold) at=3.1u
.meas tran track_mv param='(v_track-v_source)*1e3'
.meas tran t_settle3 when v(vhold)='0.9-0.1*exp(-3)' cross=1
.meas tran t_settle7 when v(vhold)='0.9-0.1*exp(-7)' cross=1
.meas tran tau_ns param='(t_settle7-t_settle3)/4*1e9'

* Injection and droop after the wake sample
.meas tran v_held find v(vhold) at=3.6u
.meas tran inject_mv param='(v_held-v_track)*1e3'
.meas tran v_late find v(vhold) at=93.6u
.meas tran droop_mv_per_ms param='(v_late-v_held)*1e3/0.09'

* Kick at the settled refresh
* The figure is the signed peak of VHOLD from its value just before SMP rises.
.meas tran v_before find v(vhold) at=100.99u
.meas tran v_low min v(vhold) from=101u to=103u
.meas tran v_high max v(vhold) from=101u to=103u
.meas tran kick_mv param='(v_before-v_low > v_high-v_before) ? (v_low-v_before)*1e3 : (v_high-v_before)*1e3'

* Mean block current over one refresh period
.meas tran i_mean avg i(vsmp) from=1u to=101u
.meas tran idd_ua param='-i_mean*1e6'

.end
