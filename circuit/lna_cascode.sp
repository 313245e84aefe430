.subckt lna_cascode g1 src out1 vb1 vcas vdd vss_rf
* INPUT PAIR
* 960 um of gate puts Cgs near 0.66 pF, the least that holds a 31 % match band against 150 fF pads
* 4 mA (4.2 uA/um, gm/ID 15): fT 15 GHz and gm 64 mS from sizing/tables/nfet_01v8_l0.15.txt
* 12 rows of 20 fingers of 4 um with the drains inside; junctions as drawn, perimeters with the gate edges
* 4 um fingers halve the instances that extraction gives the transient benches
XM1_1 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_2 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_3 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_4 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_5 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_6 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_7 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_8 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_9 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_10 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_11 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM1_12 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* a sixth of M1 keeps out1 and the cascode node small, with 0.15 V of Vds margin on M1 at ss_cold
* two rows of 20 fingers of 4 um over M1, with the cascode node on the inner columns
XM2_1 out1 vcas d1 vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=12.76 as=11.6 pd=94.38 ps=85.8
XM2_2 out1 vcas d1 vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=12.76 as=11.6 pd=94.38 ps=85.8

* LOAD
* 170 ohm lifts pad to out1 so stage 2 adds little noise; drops 0.63 V at 3.7 mA, leaving M2 0.3 V at ss_hot
XRL vdd out1 sky130_fd_pr__res_generic_po w=12 l=42.3

* GATE BIAS
* 20 kohm against the source's 50(1+Q^2) ohm seen at the gate keeps its noise under 0.1 dB
XRB vb1 g1 vss_rf sky130_fd_pr__res_high_po w=0.35 l=21

* DECOUPLING
* 2 pF holds vcas still at 2.45 GHz (65 ohm against 1/gm2 of 15 ohm)
XCcas1 vcas vss_rf sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCcas2 vcas vss_rf sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 10 pF on vdd, damped by 8 ohm: undamped, it rings with the vdd and vss_rf bond wires at 1.6 GHz and takes mu under 1
* six 28.95 um units in place of four 35.5 um plates, because the kit's plate is 30 um at most (-0.04 %)
XRdd vdd dd_mid sky130_fd_pr__res_generic_po w=20 l=3.3
XCdd1 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCdd2 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCdd3 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCdd4 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCdd5 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCdd6 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
.ends lna_cascode
