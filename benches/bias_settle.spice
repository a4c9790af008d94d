* bias_settle: the bias lines as the OTA's first stages start
.param vdd=1.8

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/ota.spice

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* enables from kit buffers: the bias and the wake clock from the start, EN_OTA at 4 us
ven en_src 0 {vdd}
xbuf_bias en_src 0 0 vdd_logic vdd_logic en_bias sky130_fd_sc_hd__buf_2
xbuf_osc en_src 0 0 vdd_logic vdd_logic osc_en sky130_fd_sc_hd__buf_2
vota ota_src 0 pwl(0 0 4u 0 4.002u {vdd})
xbuf_ota ota_src 0 0 vdd_logic vdd_logic en_ota sky130_fd_sc_hd__buf_2

* bias chain, wake clock and the OTA, its output stage off; hold node empty and VREF 100 mV low,
* as at a wake-up
xref vdd 0 en_bias iref beta_ref
xgen vdd 0 en_bias iref vb1 vb2 vb3 vb4 iosc bias_gen
xosc vdd 0 osc_en iosc wclk wake_osc
xota vdd 0 en_ota 0 vb1 vb2 vb3 vb4 inp out out ota
chold inp 0 5p
cload out 0 4.7n
.ic v(out)=0.8 v(inp)=0

.control
set wr_singlescale
set wr_vecnames
save v(en_ota) v(wclk) v(vb1) v(vb2) v(vb3) v(vb4)
tran 2n 14u
wrdata bias_settle.dat v(en_ota) v(wclk) v(vb1) v(vb2) v(vb3) v(vb4)
.endc
.end
