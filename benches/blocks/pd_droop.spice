Power-down droop bench
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/sampler.spice
.include ip/ota.spice
.include ip/th_analog.spice

* Supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* Reference through 10 kohm
Vref refsrc 0 0.9
Rsrc refsrc refin 10k

* Enables held low by kit buffers, as the sequencer holds them in power-down
Ven en_src 0 0
Xbuf_bias en_src 0 0 vdd_logic vdd_logic en_bias sky130_fd_sc_hd__buf_2
Xbuf_osc en_src 0 0 vdd_logic vdd_logic osc_en sky130_fd_sc_hd__buf_2
Xbuf_ota en_src 0 0 vdd_logic vdd_logic en_ota sky130_fd_sc_hd__buf_2
Xbuf_smp en_src 0 0 vdd_logic vdd_logic smp sky130_fd_sc_hd__buf_2
Xbuf_out en_src 0 0 vdd_logic vdd_logic en_out sky130_fd_sc_hd__buf_2

* Analog macro and its load
* VREF and the hold node start at the reference, by .ic without uic, so the operating point
* does not park them at the balance of their leakages.
Xdut vdd 0 refin vref en_bias osc_en en_ota smp en_out wclk th_analog
Resr vref load {esr}
Cload load 0 {cload}
.ic v(vref)=0.9 v(load)=0.9 v(xdut.vhold)=0.9

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vhold)
tran 10n 50u 0 200n
wrdata droop.dat v(vref) v(xdut.vhold)
.endc
.end
