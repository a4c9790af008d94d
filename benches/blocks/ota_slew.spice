Buffer large-step bench
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/ota.spice

* Supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* Reference through 10 kohm
Vref refsrc 0 0.9
Rsrc refsrc inp 10k

* Bias chain, enabled
Xref vdd 0 vdd iref beta_ref
Xgen vdd 0 vdd iref vb1 vb2 vb3 vb4 iosc bias_gen

* Output stage enabled at 2 us from a kit buffer
* Stages 1 to 3 are on from the start, so they are railed by the 100 mV error, as in the wake-up.
Ven en_src 0 pwl(0 0 2u 0 2.002u {vdd})
Xbuf en_src 0 0 vdd_logic vdd_logic en_out sky130_fd_sc_hd__buf_2

* Buffer in unity gain with its load, precharged 100 mV low
Xota vdd 0 vdd en_out vb1 vb2 vb3 vb4 inp out out ota
Resr out load {esr}
Cload load 0 {cload}
.ic v(out)=0.8 v(load)=0.8

.control
set wr_singlescale
set wr_vecnames
save v(out) v(en_out)
tran 5n 10u 0 10n
wrdata slew.dat v(out) v(en_out)
.endc
.end
