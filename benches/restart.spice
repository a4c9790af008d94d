* restart: the reference restarted by an EN_BIAS edge at full supply
.param vdd=1.8

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/ota.spice

* supplies
* The logic has its own source, so i(vdd) is the analog current alone.
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* enables from kit buffers, raised together at 2 us after a power-down
ven en_src 0 pwl(0 0 2u 0 2.002u {vdd})
xbuf_bias en_src 0 0 vdd_logic vdd_logic en_bias sky130_fd_sc_hd__buf_2
xbuf_osc en_src 0 0 vdd_logic vdd_logic osc_en sky130_fd_sc_hd__buf_2

* reference with its measuring source, and its loads: the bias generator, the wake clock and the
* OTA's gates on the bias lines, with the OTA still off as in the bias step
xref vdd 0 en_bias iref_out beta_ref
viref iref_out iref 0
xgen vdd 0 en_bias iref vb1 vb2 vb3 vb4 iosc bias_gen
xosc vdd 0 osc_en iosc wclk wake_osc
xota vdd 0 0 0 vb1 vb2 vb3 vb4 inp out out ota
chold inp 0 5p
cload out 0 4.7n

* held node and VREF where the power-down left them
.ic v(inp)=0.9 v(out)=0.9

.control
set wr_singlescale
set wr_vecnames
save v(en_bias) i(viref)
tran 5n 44u
wrdata restart.dat v(en_bias) i(viref)
.endc
.end
