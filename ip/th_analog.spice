* th_analog: analog blocks of tough-hold, joined

.subckt th_analog VDD VSS REFIN VREF EN_BIAS OSC_EN EN_OTA SMP EN_OUT WCLK

* bias chain and wake clock
xbeta VDD VSS EN_BIAS iref beta_ref
xbias VDD VSS EN_BIAS iref vb1 vb2 vb3 vb4 iosc bias_gen
xosc  VDD VSS OSC_EN iosc WCLK wake_osc

* sample and hold, then the buffer in unity gain
xsmp  VDD VSS SMP REFIN vhold sampler
xota  VDD VSS EN_OTA EN_OUT vb1 vb2 vb3 vb4 vhold VREF VREF ota

* estimated wire loads between blocks
cw1 iref VSS 10f
cw2 vb1 VSS 10f
cw3 vb2 VSS 10f
cw4 vb3 VSS 10f
cw5 vb4 VSS 10f
cw6 iosc VSS 10f
cw7 vhold VSS 10f
cw8 WCLK VSS 10f
cw9 VREF VSS 10f

.ends th_analog
