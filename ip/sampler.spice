* Bootstrapped sampling switch

.subckt sampler VDD VSS SMP REFIN VHOLD

* Phase logic
* Logic stages drive a few fF each, so they stay near minimum size.
XMinv1p SMPB SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMinv1n SMPB SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Delay SMP twice
* L=1 makes each stage slower than the gate discharge at every corner, which sets the phase order below.
XMinv2p SMPD SMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMinv2n SMPD SMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMinv3p SMPDB SMPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMinv3n SMPDB SMPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMinv4p SMPDD SMPDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMinv4n SMPDD SMPDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Connect enable, late on and early off
XMnand1p ENXB SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMnand2p ENXB SMPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMnand1n ENXB SMP NANDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMnand2n NANDN SMPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMinv5p ENX ENXB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMinv5n ENX ENXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Gate discharge enable, early off and late on
XMnor1p NOR1 SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMnor2p DIS SMPD NOR1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMnor1n DIS SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMnor2n DIS SMPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Bottom-plate ground enable, one stage later again
XMnor3p NOR2 SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMnor4p DISL SMPDD NOR2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMnor3n DISL SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMnor4n DISL SMPDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Bootstrap capacitor
* About 100 fF, twenty times the gate node, so the gate reaches REFIN plus 0.86 VDD.
* The bottom plate c1 sits on BB, which is always driven (VSS in hold, REFIN in track).
XCboot BT BB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMchg VDD G BT BT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMbgnd BB DISL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMbin REFIN G BB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Top plate to gate
* X is pulled to BB, not VSS, so no oxide sees more than VDD.
* At turn-off X is raised before G falls and BB is grounded only after G is low.
* Any other order lets the bootstrap capacitor pull charge out of REFIN while the switch still conducts.
XMtg G X BT BT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMxu X G BT BT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxa X ENX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMxd X ENX BB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Gate discharge
* The VDD-gated device keeps the boosted gate voltage off the lower one.
XMg1 G VDD GM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMg2 GM DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Switch
* W=0.84 gives about 1.3 kohm, so (10 kohm + Ron) Ch stays near 60 ns and six cycles at 8.5 MHz hold
* at least 11 time constants. A wider switch adds injection, kick and junction leakage on VHOLD.
XMsw REFIN G VHOLD VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Half-size dummy in antiphase
XMdum VHOLD DIS VHOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Hold capacitor
* 5.0 pF at nominal MIM. Less raises injection and droop, more slows the wake sample.
XChold VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.ends sampler
