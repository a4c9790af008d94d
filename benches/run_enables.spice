* run_enables: the sequencer's outputs in the run step, through kit buffers

* The including deck names its supply vdd and drives smp_in, the sample clock. signoff supplies
* the kit's cells.

* bias, OTA and output on, wake clock stopped
xbuf_bias vdd 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2
xbuf_osc 0 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_2
xbuf_ota vdd 0 0 vdd vdd en_ota sky130_fd_sc_hd__buf_2
xbuf_smp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbuf_out vdd 0 0 vdd vdd en_out sky130_fd_sc_hd__buf_2

* estimated wire loads, sequencer to analog
cw_en_bias en_bias 0 10f
cw_osc_en osc_en 0 10f
cw_en_ota en_ota 0 10f
cw_smp smp 0 10f
cw_en_out en_out 0 10f
