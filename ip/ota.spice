* ota: four-stage buffer with hybrid cascode compensation

.subckt ota VDD VSS EN_OTA EN_OUT VB1 VB2 VB3 VB4 INP INN OUT

* enable inverters
xien_p  en_otab EN_OTA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xien_n  en_otab EN_OTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiout_p en_outb EN_OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiout_n en_outb EN_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The bias lines stay on the device gates, and series switches cut the branches. Gating the
* lines themselves let 20 pF of gate charge into VB1 at every enable and stalled the wake clock.

* signal nodes clamped to the rail that turns their load off
xkv1 v1 en_otab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkd1 d1 en_otab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkv2 v2 EN_OTA  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkv3 v3 EN_OTA  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1: folded cascode, lvt pair
* tail 5 uA: gm1 near 60 uS, so gm1/Cc sits near 300 kHz, below the inner pole pair at 100 nF
xm0  tail VB4 s0 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs0  s0 EN_OTA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 68 um2 a device for 0.95 mV pair offset sigma
xm1  f2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1.7 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2  f1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1.7 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 25 uA sources at the VB1 density; L=8 gives 1280 um2, 0.7 mV input-referred
xm3  f1 VB1 s3 VDD sky130_fd_pr__pfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=321 ps=321
xm4  f2 VB1 s4 VDD sky130_fd_pr__pfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=321 ps=321
xs3  s3 en_otab VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs4  s4 en_otab VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
* current buffers: 20 uA in wide devices, gmC about 3.5 gm1
xm5  d1 VB2 f1 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=121 ps=121
xm6  v1 VB2 f2 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=121 ps=121
xm7  d1 VB3 n1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm8  v1 VB3 n2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
* low-voltage cascode mirror; long devices for 0.7 mV input-referred offset
xm9  n1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm10 n2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.9 as=13.9 pd=96.6 ps=96.6

* hybrid cascode compensation: Cc/2 = 20 pF from OUT into each current buffer, bottom plate on OUT
* Cc = 40 pF with gm1 near 60 uS. At ss with res and cap low, gm1 grows as the bias resistor
* falls while the output pole at 100 nF stays put; 16 pF left 46.7 deg there, extracted. Each is drawn
* 111.6 by 89.3 um, no taller than the core.
xcc1 f2 OUT sky130_fd_pr__cap_mim_m3_1 w=111.6 l=89.3
xcc2 n2 OUT sky130_fd_pr__cap_mim_m3_1 w=111.6 l=89.3

* stage 2: M11 is a replica of the mirror at half current, so the pair balances at v1 = VGS(M9)
xm11 v2 v1 s11 VSS sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.6 ps=48.6
xs11 s11 EN_OTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 v2 VB1 s12 VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xs12 s12 en_otab VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RD1-CD1 around stage 2, 750 kohm and 1 pF, bottom plate on the stage output. The 0.75 us
* of RD1 CD1 is a doublet below the loop's unity gain, so it sets the tail of a large step.
xrd1 v1 x1 VSS sky130_fd_pr__res_high_po w=0.35 l=754
xcd1 x1 v2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* stage 3: 20 uA, class AB by feedforward from the mirror's diode node
xm13 v3 v2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
* d1 moves with v2 and against v1, so this sink pulls harder whenever v3 must fall. A copy of
* M9 at its density, 20 uA. A capacitor-coupled sink was tried first and stored a slow error.
xm14 v3 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.9 as=13.9 pd=96.6 ps=96.6
* RD2-CD2 around stage 3, 150 kohm and 2 pF. RD2 sets the damping of the inner Miller loop,
* which the loop gain at INN does not show: with Cc/2 = 20 pF and the extracted wiring, 200 kohm
* rang at 1 mV at fast and 4.7 nF; 150 kohm is quiet at every corner and keeps 17 dB of gain margin.
xrd2 v2 x2 VSS sky130_fd_pr__res_high_po w=0.35 l=161
xcd2 x2 v3 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* output held off balance: while EN_OUT is low, v1 sits at d1, its balance level, so stages 2
* and 3 wait near their operating point and the output slews under the Miller loop when enabled
xhn  v1 en_outb d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp  v1 EN_OUT d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 4: class AB, pull-down M16 shares v1 with M11, so its current tracks stage 2
xm15 OUT v3 s15 VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=201 ps=201
xs15 s15 en_outb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm16 OUT v1 s16 VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=161 ps=161
xs16 s16 EN_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

.ends ota
