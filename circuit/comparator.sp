.subckt comparator vdd vss vbn inp inn cmp

* TAIL
XN1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 6 bias units, 30 uA
XN2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit

* INPUT PAIR
* Standard-Vt pair: its larger Vgs drops the tail node, which leaves the pair
* more Vds at 1.62 V and gives 48 dB where an lvt pair reached 44 dB.
XM1 out1 inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=8 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3 ; 480 um2 for offset, weak inversion at 15 uA
XM2 dio inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=8 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3 ; matched to XM1

* MIRROR LOAD
XM3 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2 ; W/L=2 keeps its gm low, 512 um2 for matching, lvt for pair headroom
XM4 out1 dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2 ; matched to XM3

* OUTPUT INVERTER
* The pull-down is a 15 uA sink, as in each load device, so the trip point
* follows the mirror voltage and adds almost no systematic offset.
XM5 cmp out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same W/L as the load, small to keep out1 fast
XN7 cmp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 3 bias units, 15 uA
XN8 cmp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN9 cmp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit

* WIRE LOAD
* Estimates until the block is drawn.
C1 tail vss 5f
C2 out1 vss 5f
C3 dio vss 5f
C4 cmp vss 5f
.ends comparator
