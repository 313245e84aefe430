.subckt trim_dac vdd vss vbn code0 code1 code2 code3 code4 ia ib

* REFERENCE
* 15 uA into 13 units gives 1.15 uA a unit, so code 16 (37 units) is near 42 uA.
XN1 vp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 3 bias units, 15 uA
XN2 vp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN3 vp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XSR sr vss vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=13 ad=7.54 as=7.54 pd=33.5 ps=33.5 ; always on, one 2 um finger a unit as in the leg switches

* CODE INVERTERS
XI0N code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives gates only
XI0P code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives gates only
XI1N code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives gates only
XI1P code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives gates only
XI2N code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives gates only
XI2P code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives gates only
XI3N code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives gates only
XI3P code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives gates only
XI4N code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives gates only
XI4P code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives gates only

* LEG SWITCHES
* The switches sit between vdd and the unit sources, where they see the full
* supply as Vsg. The outputs then keep 0.5 V of compliance at vdd = 1.62 V
* with ib at 1.1 V. One 2 um finger a unit gives every unit the same drop.
XSABASE sa_base vss vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=21 ad=12.18 as=12.18 pd=54.2 ps=54.2 ; always on, base leg of 21 units
XSA0 sa_0 code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.6 ps=2.6 ; 1 unit finger
XSA1 sa_1 code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.2 ps=5.2 ; 2 unit fingers
XSA2 sa_2 code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.3 ps=10.3 ; 4 unit fingers
XSA3 sa_3 code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=20.6 ps=20.6 ; 8 unit fingers
XSA4 sa_4 code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=41.3 ps=41.3 ; 16 unit fingers
XSBBASE sb_base vss vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=21 ad=12.18 as=12.18 pd=54.2 ps=54.2 ; always on, base leg of 21 units
XSB0 sb_0 code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.6 ps=2.6 ; 1 unit finger
XSB1 sb_1 code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.2 ps=5.2 ; 2 unit fingers
XSB2 sb_2 code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=10.3 ps=10.3 ; 4 unit fingers
XSB3 sb_3 code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=20.6 ps=20.6 ; 8 unit fingers
XSB4 sb_4 code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=41.3 ps=41.3 ; 16 unit fingers

* UNIT ARRAY
* Units are listed row by row as placed, 9 rows of 13 (R reference, Ab and Bb
* base legs, An and Bn bit n). Each leg is point symmetric about the centre
* cell, except the odd units of A0, B0 and the base legs, which sit beside it.
* Unit W=2 L=2 keeps VDSAT near 0.15 V and 4 um2 a unit for matching.
*   Ab Bb A4 B4 R  A3 B3 Ab Bb A4 B4 A2 B2
*   Ab Bb R  A4 B4 Ab Bb A3 B3 R  A1 A4 B4
*   Ab Bb B1 Ab Bb A4 B4 R  A3 B3 Ab Bb A4
*   B4 A2 Ab Bb R  B2 Bb A4 B4 Ab Bb A3 B3
*   R  A4 B4 Ab Bb A0 R  B0 Bb Ab B4 A4 R 
*   B3 A3 Bb Ab B4 A4 Ab B2 R  Bb Ab A2 B4
*   A4 Bb Ab B3 A3 R  B4 A4 Bb Ab B1 Bb Ab
*   B4 A4 A1 R  B3 A3 Bb Ab B4 A4 R  Bb Ab
*   B2 A2 B4 A4 Bb Ab B3 A3 R  B4 A4 Bb Ab
* row 0
XUABASE_1 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_1 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_1 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_1 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_1 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA3_1 ia vp sa_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB3_1 ib vp sb_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_2 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_2 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_2 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_2 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA2_1 ia vp sa_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB2_1 ib vp sb_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row 1
XUABASE_3 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_3 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_2 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_3 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_3 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_4 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_4 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA3_2 ia vp sa_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB3_2 ib vp sb_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_3 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA1_1 ia vp sa_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_4 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_4 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row 2
XUABASE_5 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_5 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB1_1 ib vp sb_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_6 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_6 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_5 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_5 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_4 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA3_3 ia vp sa_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB3_3 ib vp sb_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_7 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_7 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_6 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row 3
XUB4_6 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA2_2 ia vp sa_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_8 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_8 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_5 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB2_2 ib vp sb_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_9 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_7 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_7 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_9 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_10 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA3_4 ia vp sa_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB3_4 ib vp sb_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row 4
XUR_6 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_8 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_8 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_10 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_11 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA0_1 ia vp sa_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_7 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB0_1 ib vp sb_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_12 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_11 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_9 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_9 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_8 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row 5
XUB3_5 ib vp sb_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA3_5 ia vp sa_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_13 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_12 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_10 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_10 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_13 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB2_3 ib vp sb_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_9 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_14 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_14 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA2_3 ia vp sa_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_11 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row 6
XUA4_11 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_15 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_15 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB3_6 ib vp sb_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA3_6 ia vp sa_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_10 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_12 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_12 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_16 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_16 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB1_2 ib vp sb_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_17 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_17 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row 7
XUB4_13 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_13 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA1_2 ia vp sa_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_11 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB3_7 ib vp sb_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA3_7 ia vp sa_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_18 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_18 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_14 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_14 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_12 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_19 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_19 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* row 8
XUB2_4 ib vp sb_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA2_4 ia vp sa_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_15 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_15 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_20 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_20 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB3_8 ib vp sb_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA3_8 ia vp sa_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUR_13 vp vp sr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB4_16 ib vp sb_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUA4_16 ia vp sa_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBASE_21 ib vp sb_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUABASE_21 ia vp sa_base vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
* Estimates until the block is drawn. Leg nodes run across the array.
C1 vp vss 10f
C2 sr vss 5f
C3 code0_n vss 5f
C4 code1_n vss 5f
C5 code2_n vss 5f
C6 code3_n vss 5f
C7 code4_n vss 5f
C8 sa_base vss 5f
C9 sa_0 vss 5f
C10 sa_1 vss 5f
C11 sa_2 vss 5f
C12 sa_3 vss 5f
C13 sa_4 vss 5f
C14 sb_base vss 5f
C15 sb_0 vss 5f
C16 sb_1 vss 5f
C17 sb_2 vss 5f
C18 sb_3 vss 5f
C19 sb_4 vss 5f
C20 ia vss 10f
C21 ib vss 10f
.ends trim_dac
