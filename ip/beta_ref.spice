* Beta-multiplier current reference

* IREF is sourced, 5 uA at typical, out of the IREF pin into the diode of bias_gen.
.subckt beta_ref VDD VSS EN_BIAS IREF

* enable complement
Xmpinv enb EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmninv enb EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS mirror
* L=2 for output resistance, W=8 keeps VSG at 1.3 V at slow so MN2 stays saturated at 1.62 V
Xmp1 gn gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmp2 gp gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS pair
* 1.25 uA/um at 5 uA, moderate inversion
Xmn1 gn gn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four repeated copies of MN1 set K=4
Xmn2a gp gn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmn2b gp gn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmn2c gp gn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmn2d gp gn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 13 kohm sets 5 uA at typical
Xrs src VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27

* output
* same size as MP2, 1:1 copy of the core current
Xmp3 IREF gp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* wire loads
Cw_enb enb VSS 2f
Cw_gp gp VSS 2f
Cw_gn gn VSS 2f
Cw_src src VSS 2f
Cw_kick kick VSS 2f
Cw_en EN_BIAS VSS 10f
Cw_iref IREF VSS 10f

.ends beta_ref
