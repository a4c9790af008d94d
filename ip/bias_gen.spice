* Cascode bias generator

* IREF is sunk from beta_ref, IOSC is sourced into wake_osc.
.subckt bias_gen VDD VSS EN_BIAS IREF VB1 VB2 VB3 VB4 IOSC

* enable complement
Xmpinv enb EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmninv enb EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference input
* same density as the OTA sinks, 1.25 uA/um at 5 uA, 16/8 in two fingers to match MNS1
Xmnina IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmninb IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sinks for the PMOS generators
* 5 uA for the VB1 stack, same fingers as MNIN
Xmns1a VB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmns1b VB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8.5 uA, the VB2 replica and its divider
* The fingers are 7.22 um wide at the 8 um length of MNIN. That draws about 1.8 times IREF, which
* sets VB2 at its design level.
Xmns2a VB2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7.22 l=8 nf=1 ad=2.0938 as=2.0938 pd=15.02 ps=15.02
Xmns2b VB2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7.22 l=8 nf=1 ad=2.0938 as=2.0938 pd=15.02 ps=15.02
Xmns2c VB2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7.22 l=8 nf=1 ad=2.0938 as=2.0938 pd=15.02 ps=15.02
Xmns2d VB2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7.22 l=8 nf=1 ad=2.0938 as=2.0938 pd=15.02 ps=15.02

* VB1 wide-swing stack
* replica of the OTA source and cascode, 0.625 and 0.5 uA/um
* The source is a series stack of three rows, each of four 6.2/2 fingers in parallel (149 um2,
* W/L 4.1), to match MPB3. A single long device of that area would lower VB1 by 12 to 21 mV,
* because the PMOS threshold grows with length, while 2 um fingers keep VB1 within 1 mV at every
* corner. 6.2 rather than 6 um makes up for the body effect of the upper rows. The cascode stays
* at 10/0.5, because its mismatch moves the tail current by under 0.05%. The VB2-gated cascodes and
* the VB2 replica are drawn in 5/0.5 fingers, MPC5 in one 4/0.5 finger.
Xmpb1a x1 VB1 x1a VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1b x1 VB1 x1a VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1c x1 VB1 x1a VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1d x1 VB1 x1a VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1e x1a VB1 x1b VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1f x1a VB1 x1b VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1g x1a VB1 x1b VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1h x1a VB1 x1b VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1i x1b VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1j x1b VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1k x1b VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb1l x1b VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpc1a VB1 VB2 x1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmpc1b VB1 VB2 x1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VB2 replica cascode
* The divider gives MPQ2 a VSG of (VDD-VB2)/1.38, so x2 sits 0.38 VSG, less the body-effect shift, below VDD.
* That holds the OTA source device at 0.31 to 0.33 V over corners, where an IR drop from IREF would follow
* its PTAT part and spread by about 0.1 V.
Xmpd2a VB2 VB2 x2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmpd2b VB2 VB2 x2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* same geometry as MPD2, so the body effect is the only difference
Xmpq2a x2 tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmpq2b x2 tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 400 kohm keeps the divider at about 3.5 uA
Xr2a VDD tap2 VSS sky130_fd_pr__res_high_po w=0.35 l=290
Xr2b tap2 VB2 VSS sky130_fd_pr__res_high_po w=0.35 l=110

* PMOS cascode sources
* 5 uA into the VB4 stack, same stack as MPB1
Xmpb3a x3 VB1 x3a VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3b x3 VB1 x3a VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3c x3 VB1 x3a VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3d x3 VB1 x3a VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3e x3a VB1 x3b VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3f x3a VB1 x3b VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3g x3a VB1 x3b VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3h x3a VB1 x3b VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3i x3b VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3j x3b VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3k x3b VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpb3l x3b VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xmpc3a VB4 VB2 x3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmpc3b VB4 VB2 x3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 7.5 uA, the VB3 replica and its divider; MPB4 is 12/2 in two fingers
Xmpb4a x4 VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpb4b x4 VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmpc4a VB3 VB2 x4 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmpc4b VB3 VB2 x4 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmpc4c VB3 VB2 x4 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2.5 uA for the wake clock
Xmpb5 x5 VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xmpc5 IOSC VB2 x5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VB4 wide-swing stack
* replica of the OTA cascode and sink, 1.25 uA/um
* The sink is a series stack of three rows, each of three 4.4/2 fingers in parallel (79 um2). A
* single long device of that area would sit 25 to 30 mV low, because the NMOS threshold falls
* with length, while 2 um fingers keep VB4 within 4 mV of its level with a 4/2 sink at every
* corner. 4.4 rather than 4 um makes up for the body effect of the upper rows. The OTA's tail
* device must be drawn from 2 um fingers too, or its current no longer follows this replica.
Xmnc0 VB4 VB3 y0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmnb0a y0 VB4 y0a VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xmnb0b y0 VB4 y0a VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xmnb0c y0 VB4 y0a VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xmnb0d y0a VB4 y0b VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xmnb0e y0a VB4 y0b VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xmnb0f y0a VB4 y0b VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xmnb0g y0b VB4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xmnb0h y0b VB4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xmnb0i y0b VB4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38

* VB3 replica cascode
* The divider gives MNQ3 a VGS of VB3/1.59, so x3n sits 0.59 VGS, less the body-effect shift, above VSS.
* That holds the OTA sink drain at 0.32 V over corners.
Xmnd3 VB3 VB3 x3n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same geometry as MND3, so the body effect is the only difference
Xmnq3 x3n tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 350 kohm keeps the divider at about 3 uA
Xr3a VB3 tap3 VSS sky130_fd_pr__res_high_po w=0.35 l=130
Xr3b tap3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220

* power-down
* lines to the rails that turn the OTA devices off, L=0.5 keeps the pull-up leakage low at fast
Xmpd_vb1 VB1 EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmpd_vb2 VB2 EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmnd_vb3 VB3 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmnd_vb4 VB4 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmnd_in IREF enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_gen
