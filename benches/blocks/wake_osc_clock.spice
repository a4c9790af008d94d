Wake clock bench
.param vdd=1.8

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
* The logic has its own source, so i(vdd) is the analog current alone.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* Enables from kit buffers, raised together at 1 us
Ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
Xbuf_bias en_src 0 0 vdd_logic vdd_logic en_bias sky130_fd_sc_hd__buf_2
Xbuf_osc en_src 0 0 vdd_logic vdd_logic osc_en sky130_fd_sc_hd__buf_2

* Bias chain and oscillator
Xref vdd 0 en_bias iref beta_ref
Xgen vdd 0 en_bias iref vb1 vb2 vb3 vb4 iosc bias_gen
Xosc vdd 0 osc_en iosc wclk wake_osc

* Bias line load
* The OTA gates are about 3 pF on each line.
Cvb1 vb1 vdd 3p
Cvb2 vb2 vdd 3p
Cvb3 vb3 0 3p
Cvb4 vb4 0 3p

* Synchroniser flip-flop on WCLK
Xsync wclk 0 0 0 vdd_logic vdd_logic sync sky130_fd_sc_hd__dfxtp_1

.save v(en_bias) v(wclk) i(vdd)
.tran 1n 12u

* First edge and the mean of the next eight periods
.meas tran t_enable when v(en_bias)='vdd/2' rise=1
.meas tran t_first when v(wclk)='vdd/2' rise=1
.meas tran t_second when v(wclk)='vdd/2' rise=2
.meas tran t_tenth when v(wclk)='vdd/2' rise=10
.meas tran first_edge_us param='(t_first-t_enable)*1e6'
.meas tran period_ns param='(t_tenth-t_second)/8*1e9'

* Running supply current, bias settled
.meas tran i_run avg i(vdd) from=5u to=11u
.meas tran idd_run_ua param='-i_run*1e6'

.end
