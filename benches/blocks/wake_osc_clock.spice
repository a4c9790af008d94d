Wake clock bench
.param vdd=1.8

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/ota.spice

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

* Buffer on the bias lines, enabled by a flip-flop on WCLK as the sequencer enables it
* The flip-flop is held in reset until 12 us, so the buffer is off while the period is measured.
* Its stages draw charge from VB1 and VB2 as they start, which stretches the clock period
* that begins on the launching edge.
Vgo go 0 pwl(0 0 12u 0 12.002u {vdd})
Xlaunch wclk vdd_logic go 0 0 vdd_logic vdd_logic ota_q sky130_fd_sc_hd__dfrtp_1
Xbuf_ota ota_q 0 0 vdd_logic vdd_logic en_ota sky130_fd_sc_hd__buf_2
Xota vdd 0 en_ota 0 vb1 vb2 vb3 vb4 inp out out ota
Cload out 0 4.7n

* Hold node discharged and VREF precharged 100 mV low, as at a wake-up
Chold inp 0 5p
.ic v(out)=0.8 v(inp)=0

* Synchroniser flip-flop on WCLK
Xsync wclk 0 0 0 vdd_logic vdd_logic sync sky130_fd_sc_hd__dfxtp_1

.save v(en_bias) v(en_ota) v(wclk) i(vdd)
.tran 1n 16u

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

* Clock stretch as the buffer is enabled
* Three periods from the last edge before the reset is released hold the launching edge and the
* stretched period after it, even where an edge coincides with the release.
.meas tran t_before when v(wclk)='vdd/2' rise=last from=0 to=12u
.meas tran t_third when v(wclk)='vdd/2' rise=3 from=12u
.meas tran stall_ns param='(t_third-t_before)*1e9-3*period_ns'

.end
