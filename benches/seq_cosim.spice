* wake_seq_rtl: sequencer RTL in Icarus through d_cosim, behind kit buffers

* The kit's cells are left to the run deck. signoff supplies them, and the model bench and
* cosim-check include them from PDK_ROOT.

.subckt wake_seq_rtl VDD VSS PD SCLK WCLK EN_BIAS OSC_EN EN_OTA SMP EN_OUT

* inputs sliced at half supply
ain [%vd(PD VSS) %vd(SCLK VSS) %vd(WCLK VSS)] [pd_d sclk_d wclk_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* RTL image, built by make. ngspice lowers the case of netlist lines, so a project path with
* capitals would not be found from sim_args; the image is linked into the run's folder from a
* .control line, which keeps its case, before any analysis starts the co-simulation.
aseq [pd_d sclk_d wclk_d] [en_bias_d osc_en_d en_ota_d smp_d en_out_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["wake_seq.vvp"] delay=100p

* outputs back to voltages, then through drive-2 kit buffers
aout [en_bias_d osc_en_d en_ota_d smp_d en_out_d]
+ [%vd(en_bias_a VSS) %vd(osc_en_a VSS) %vd(en_ota_a VSS) %vd(smp_a VSS) %vd(en_out_a VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbias en_bias_a VSS VSS VDD VDD EN_BIAS sky130_fd_sc_hd__buf_2
xosc osc_en_a VSS VSS VDD VDD OSC_EN sky130_fd_sc_hd__buf_2
xota en_ota_a VSS VSS VDD VDD EN_OTA sky130_fd_sc_hd__buf_2
xsmp smp_a VSS VSS VDD VDD SMP sky130_fd_sc_hd__buf_2
xout en_out_a VSS VSS VDD VDD EN_OUT sky130_fd_sc_hd__buf_2

* estimated wire loads, bridge to buffer
cw1 en_bias_a VSS 2f
cw2 osc_en_a VSS 2f
cw3 en_ota_a VSS 2f
cw4 smp_a VSS 2f
cw5 en_out_a VSS 2f
.ends wake_seq_rtl

.control
shell ln -sf "$ROOT/build/wake_seq.vvp" wake_seq.vvp
.endc
