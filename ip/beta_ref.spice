* Beta-multiplier current reference

* IREF is sourced, 5 uA at typical, out of the IREF pin into the diode of bias_gen.
.subckt beta_ref VDD VSS EN_BIAS IREF

* enable complement
Xmpinv enb EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmninv enb EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS mirror
* W/L=4 keeps VSG at 1.3 V at slow so MN2 stays saturated at 1.62 V. Each device is 32/8 in four
* fingers, because an MP1 to MP2 mismatch moves the core current more than it moves a plain
* mirror, and MP2 also sets the IREF copy.
Xmp1a gn gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp1b gn gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp1c gn gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp1d gn gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp2a gp gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp2b gp gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp2c gp gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp2d gp gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS pair
* 1.25 uA/um at 5 uA, moderate inversion. The unit is 16/8 in two fingers, because a threshold
* step between MN1 and MN2 appears in full across RS, which carries only about 65 mV.
Xmn1a gn gn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn1b gn gn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four repeated copies of the MN1 unit set K=4
Xmn2a gp gn src VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn2b gp gn src VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn2c gp gn src VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn2d gp gn src VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn2e gp gn src VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn2f gp gn src VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn2g gp gn src VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn2h gp gn src VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 13 kohm sets 5 uA at typical
* Two parallel pairs of strips in series keep the value of one strip with four times its matching
* area, and the head resistance keeps its share, so IREF holds over the res corners. 27.4 um
* rather than 27 um recentres IREF for the longer devices above.
Xrsa src rsm VSS sky130_fd_pr__res_high_po w=0.69 l=27.4
Xrsb src rsm VSS sky130_fd_pr__res_high_po w=0.69 l=27.4
Xrsc rsm VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.4
Xrsd rsm VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.4

* output
* same fingers as MP2, 1:1 copy of the core current
Xmp3a IREF gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp3b IREF gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp3c IREF gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp3d IREF gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The rising EN_BIAS edge couples into kick through Cstart, so MS1 pulls gp low until the
* running core discharges kick through MS3. Kick is held low in power-down, so every enable restarts.
* 200 fF against the gate and wire load of kick lifts it to about 0.75 VDD
Xcstart kick EN_BIAS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* long and narrow to limit the kick current into gp
Xms1 gp kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds kick within 10 mV of VSS against the pull-up once the core runs, so MS1 is off
Xms3 kick gn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pull-up keeps the start-up armed while the core is off, so the zero-current state
* is no solution in DC either; MS3 holds kick low against it once the core runs
Xmsu kick enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xms4 kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* L=0.5 keeps the pull-up leakage low at fast
Xmpd1 gp EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmpd2 gn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends beta_ref
