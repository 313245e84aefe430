.subckt lna_cascode g1 src out1 vb1 vcas vdd vss_rf
* INPUT PAIR
* 480 fingers of 2 um put Cgs near 0.66 pF, the least that holds a 31 % match band against 150 fF pads
* 4 mA (4.2 uA/um, gm/ID 15): fT 15 GHz and gm 64 mS from sizing/tables/nfet_01v8_l0.15.txt
XM1 d1 g1 src vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=960 nf=480 ad=139 as=140 pd=140 ps=145
* a quarter of M1 keeps out1 and the cascode node small, with 0.15 V of Vds margin on M1 at ss_cold
XM2 out1 vcas d1 vss_rf sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=80 ad=23 as=24 pd=23 ps=28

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
XRdd vdd dd_mid sky130_fd_pr__res_generic_po w=20 l=3.3
XCdd1 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCdd2 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCdd3 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCdd4 dd_mid vss_rf sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5

* WIRE ESTIMATES
Cw_d1 d1 vss_rf 15f
Cw_out1 out1 vss_rf 10f
Cw_src src vss_rf 15f
Cw_vb1 vb1 vss_rf 3f
.ends lna_cascode
