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
xkv4 v4 en_otab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1: folded cascode, lvt pair
* tail 5.7 uA: gm1/Cc puts the loop's crossover at 195 kHz at slow, where the mismatch row needs 150 kHz
* at three sigma. Three rows of three 5.1/2 fingers in series copy the VB4 diode's own array at 1.16
* times its width, so the tail keeps its current ratio and 92 um2 of gate against mismatch.
xm0a tail VB4 t1 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xm0b tail VB4 t1 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xm0c tail VB4 t1 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xm0d t1 VB4 t2 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xm0e t1 VB4 t2 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xm0f t1 VB4 t2 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xm0g t2 VB4 s0 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xm0h t2 VB4 s0 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xm0i t2 VB4 s0 VSS sky130_fd_pr__nfet_01v8 w=5.1 l=2 ad=1.48 as=1.48 pd=10.78 ps=10.78
xs0  s0 EN_OTA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 68 um2 a device for 0.95 mV pair offset sigma
xm1  f2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1.7 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2  f1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1.7 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 28 uA sources at the VB1 density: the current buffers carry 1.5 times the first design's current, for
* the damping of the inner Miller loop; 1920 um2 a device keeps them near 0.8 mV input-referred
xm3  f1 VB1 s3 VDD sky130_fd_pr__pfet_01v8 w=240 l=8 ad=69.6 as=69.6 pd=481 ps=481
xm4  f2 VB1 s4 VDD sky130_fd_pr__pfet_01v8 w=240 l=8 ad=69.6 as=69.6 pd=481 ps=481
xs3  s3 en_otab VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs4  s4 en_otab VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
* current buffers, gmC about 6 gm1
* The PMOS pair sits in wells of its own tied to the folding nodes. With the wells on VDD the body
* effect moved f2 by a fifth of the supply ripple, and Cc/2 carried that into v1.
xm5  d1 vb2f f1 f1 sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=121 ps=121
xm6  v1 vb2f f2 f2 sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=121 ps=121
xm7  d1 VB3 n1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xm8  v1 VB3 n2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
* low-voltage cascode mirror; long devices for 0.7 mV input-referred offset
xm9  n1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.9 as=13.9 pd=96.6 ps=96.6
xm10 n2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.9 as=13.9 pd=96.6 ps=96.6
* Gain limit, 1 Mohm from v1 to its balance level: the loop keeps 140 dB, and its operating point
* converges at once. At 190 dB, ngspice fell back to gmin and source stepping at every load
* current, and an AC analysis could land on another, railed, solution.
xrg  v1 d1 VSS sky130_fd_pr__res_high_po w=0.35 l=1005

* cascode gate filter for the PMOS current buffers
* The buffers' gate must stay still against VSS, because Cc/2 turns any movement of f2 into current
* into v1. 1 Mohm and 15 pF put the corner near 10 kHz. The bypass holds the filter on VB2 whenever
* the output stage is off, power-down included, so that no wake-up waits on the 15 us time constant.
* The filter follows VB2 down during the bias step. Clamped to VSS in power-down instead, it drew
* 5.5 pC from VB2 as EN_OTA rose and stalled the wake clock.
xsf  VB2 EN_OTA rf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf  rf vb2f VSS sky130_fd_pr__res_high_po w=0.35 l=1077
xcf  vb2f VSS sky130_fd_pr__cap_mim_m3_1 w=87 l=87
xbp  VB2 en_outb vb2f VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hybrid cascode compensation: Cc/2 = 20 pF from OUT into each current buffer, bottom plate on OUT
* Cc = 40 pF with gm1 near 70 uS. At ss with res and cap low, gm1 grows as the bias resistor
* falls while the output pole at 100 nF stays put; 16 pF left 46.7 deg there, extracted. Each is drawn
* 111.6 by 89.3 um, no taller than the core.
xcc1 f2 OUT sky130_fd_pr__cap_mim_m3_1 w=111.6 l=89.3
xcc2 n2 OUT sky130_fd_pr__cap_mim_m3_1 w=111.6 l=89.3

* stage 2: M11 is a replica of the mirror at its current density, so the pair balances at v1 = VGS(M9)
xm11 v2 v1 s11 VSS sky130_fd_pr__nfet_01v8 w=14.7 l=6 ad=4.26 as=4.26 pd=30 ps=30
xs11 s11 EN_OTA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 v2 VB1 s12 VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xs12 s12 en_otab VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RD1-CD1 around stage 2, 750 kohm and 0.65 pF, bottom plate on the stage output. RD1 CD1 is a
* doublet below the loop's unity gain, so it sets the tail of a large step: 1 pF left VREF 0.4 mV
* over its final value after the wake-up's 100 mV step, and 0.65 pF leaves none.
xrd1 v1 x1 VSS sky130_fd_pr__res_high_po w=0.35 l=754
xcd1 x1 v2 sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* stage 3: M13 drives both output gates through the class-AB pair, M14 is the feedforward sink
* M14 copies M9 at its density, 25 uA.
xm13 v3 v2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm14 v4 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.9 as=13.9 pd=96.6 ps=96.6
* RD2-CD2 around stage 3, split between the two output gates
* With a heavy load one gate moves and the other stays near its floor, so one network on v3 alone lost
* its compensation while sinking and the inner loop oscillated at 30 mV. Each half is 120 kohm
* and 0.9 pF. Lower resistance damps the inner loop and costs phase margin at 100 nF.
xrd2a v2 x2a VSS sky130_fd_pr__res_high_po w=0.35 l=120
xcd2a x2a v3 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xrd2b v2 x2b VSS sky130_fd_pr__res_high_po w=0.35 l=120
xcd2b x2b v4 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* floating class-AB control between the output gates
* lvt devices, because VDD less the two output gate drives leaves only 0.3 V at slow
xmap v4 vabp v3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xman v3 vabn v4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* translinear stacks set the quiescent output current, 90 uA in M15 at tt
xmr15 ra ra VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrap vabp vabp ra VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The sink runs near 0.1 V at slow, where the stack above leaves no more, and gives up some current there.
xmbp vabp VB4 sbp VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbp sbp EN_OTA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr17 rb rb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmran vabn vabn rb VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmbn vabn VB1 sbn VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsbn sbn en_otab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The pair's gates are clamped in power-down as well. Left to the leakage of their stacks, vabp rose
* slowly, and MAP carried 2.7 uA from v3's clamp to v4's for microseconds after power-down at tt.
xkap vabp EN_OTA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkan vabn en_otab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output held off balance: while EN_OUT is low, v1 sits at d1, its balance level, so stages 2
* and 3 wait near their operating point and the output slews under the Miller loop when enabled
xhn  v1 en_outb d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp  v1 EN_OUT d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 4: M15 sources, M17 sinks beyond the quiescent point, M16 is the feedforward from v1
* The output devices are lvt for the class-AB headroom, and the enable switches are L = 0.5, because
* an lvt device off in power-down leaks 40 nA into VREF at fast behind a minimum-length switch.
xm15 OUT v3 s15 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xs15 s15 en_outb VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=121 ps=121
xm16 OUT v1 s16 VSS sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.6 ps=56.6
xm17 OUT v4 s16 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs16 s16 EN_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6

.ends ota
