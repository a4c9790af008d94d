Bias power-down and restart bench
.param vdd=1.8

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice

* Supplies
* The logic has its own source, so i(vdd) is the analog current alone.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* Enables from kit buffers
* On at 1 us, off from 11 to 21 us, on again to the end.
Ven en_src 0 pwl(0 0 1u 0 1.002u {vdd} 11u {vdd} 11.002u 0 21u 0 21.002u {vdd})
Xbuf_bias en_src 0 0 vdd_logic vdd_logic en_bias sky130_fd_sc_hd__buf_2
Xbuf_osc en_src 0 0 vdd_logic vdd_logic osc_en sky130_fd_sc_hd__buf_2

* Bias chain and oscillator
Xref vdd 0 en_bias iref_out beta_ref
Viref iref_out iref 0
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

.save i(viref) i(vdd) v(wclk)
.tran 2n 30u

* First enable
.meas tran i_first avg i(viref) from=8u to=10u
.meas tran iref_first_ua param='abs(i_first)*1e6'
.meas tran i_active avg i(vdd) from=8u to=10u
.meas tran idd_active_ua param='-i_active*1e6'

* Power-down, after the entry transient
.meas tran i_down avg i(vdd) from=15u to=21u
.meas tran idd_pd_ua param='-i_down*1e6'

* Second enable
.meas tran i_again avg i(viref) from=27u to=29u
.meas tran iref_ua param='abs(i_again)*1e6'
.meas tran t_edge when v(wclk)='vdd/2' rise=1 td=21u
.meas tran first_edge_again_us param='t_edge*1e6-21'

.end
