* Cascode bias generator

* IREF is sunk from beta_ref, IOSC is sourced into wake_osc.
.subckt bias_gen VDD VSS EN_BIAS IREF VB1 VB2 VB3 VB4 IOSC

* enable complement
Xmpinv enb EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmninv enb EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference input
* same density as the OTA sinks, 1.25 uA/um at 5 uA
Xmnin IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks for the PMOS generators
* 5 uA for the VB1 stack
Xmns1 VB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8.5 uA, the VB2 replica and its divider
Xmns2 VB2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6.8 l=2 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18

* VB1 wide-swing stack
* replica of the OTA source and cascode, 0.625 and 0.5 uA/um
Xmpb1 x1 VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmpc1 VB1 VB2 x1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VB2 replica cascode
* The divider gives MPQ2 a VSG of (VDD-VB2)/1.38, so x2 sits 0.38 VSG, less the body-effect shift, below VDD.
* That holds the OTA source device at 0.31 to 0.33 V over corners, where an IR drop from IREF would follow
* its PTAT part and spread by about 0.1 V.
Xmpd2 VB2 VB2 x2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same geometry as MPD2, so the body effect is the only difference
Xmpq2 x2 tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 400 kohm keeps the divider at about 3.5 uA
Xr2a VDD tap2 VSS sky130_fd_pr__res_high_po w=0.35 l=290
Xr2b tap2 VB2 VSS sky130_fd_pr__res_high_po w=0.35 l=110

* PMOS cascode sources
* 5 uA into the VB4 stack
Xmpb3 x3 VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmpc3 VB4 VB2 x3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 7.5 uA, the VB3 replica and its divider
Xmpb4 x4 VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmpc4 VB3 VB2 x4 VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 2.5 uA for the wake clock
Xmpb5 x5 VB1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xmpc5 IOSC VB2 x5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VB4 wide-swing stack
* replica of the OTA cascode and sink, 1.25 uA/um
Xmnc0 VB4 VB3 y0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmnb0 y0 VB4 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* wire loads
Cw_enb enb VSS 2f
Cw_x1 x1 VSS 2f
Cw_x2 x2 VSS 2f
Cw_tap2 tap2 VSS 2f
Cw_x3 x3 VSS 2f
Cw_x4 x4 VSS 2f
Cw_x5 x5 VSS 2f
Cw_y0 y0 VSS 2f
Cw_x3n x3n VSS 2f
Cw_tap3 tap3 VSS 2f
Cw_en EN_BIAS VSS 10f
Cw_iref IREF VSS 10f
Cw_vb1 VB1 VSS 10f
Cw_vb2 VB2 VSS 10f
Cw_vb3 VB3 VSS 10f
Cw_vb4 VB4 VSS 10f
Cw_iosc IOSC VSS 10f

.ends bias_gen
