* cosim_rtl: sequencer RTL through d_cosim, plain sources
.param vdd=1.8

.include benches/seq_cosim.spice

* supply and inputs through their source resistance
* PD falls at 1 us, WCLK runs at 4 MHz from 2 us, SCLK is high across run
* entry (7.75 us) and again from 10 to 12 us, PD rises at 13 us.
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 13u 0 13.001u {vdd})
rpd pd_src pd 100
vwclk wclk_src 0 pulse(0 {vdd} 2u 200p 200p 124.8n 250n)
rwclk wclk_src wclk 100
vsclk sclk_src 0 pwl(0 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0)
rsclk sclk_src sclk 100

xseq vdd 0 pd sclk wclk en_bias osc_en en_ota smp en_out wake_seq_rtl

* estimated wire loads on the lines to the analog blocks
cw1 en_bias 0 10f
cw2 osc_en 0 10f
cw3 en_ota 0 10f
cw4 smp 0 10f
cw5 en_out 0 10f

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(sclk) v(wclk) v(en_bias) v(osc_en) v(en_ota) v(smp) v(en_out)
tran 100p 14u 0 1n
wrdata edges.dat v(pd) v(sclk) v(wclk) v(en_bias) v(osc_en) v(en_ota) v(smp) v(en_out)
.endc
.end
