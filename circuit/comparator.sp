.subckt comparator vdd vss vbn inp inn en cmp

* ENABLE
* Disabled, the tail and sink gates are pulled to vss and out1 to vdd, so the
* comparator draws no current and the pull-down holds cmp low.
XEN_N en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN_P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGATE_ON vbn en bias_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes vbn to the tail gates
XGATE_OFF bias_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINK_ON vbn en sink_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the sink's own switch, see below
XSINK_OFF sink_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUT_OFF out1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds M5 off
XCMP_OFF cmp en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* The output sink leaves saturation at every edge of cmp and kicks its gate
* through Cgd. On the tail's gate that kick moved the pair's common mode and,
* through the pair's Cgs, va and vb unequally, enough to toggle cmp again at
* the final code. The sink has its own gate node, and the tail gate is held.
XCTAIL bias_gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF
XN1 tail bias_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 6 bias units, 30 uA
XN2 tail bias_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN3 tail bias_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN4 tail bias_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN5 tail bias_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN6 tail bias_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit

* INPUT PAIR
* Standard-Vt pair: its larger Vgs drops the tail node, which leaves the pair
* more Vds at 1.62 V and gives 48 dB where an lvt pair reached 44 dB.
XM1 out1 inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=8 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3 ; 480 um2 for offset, weak inversion at 15 uA
XM2 dio inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=8 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3 ; matched to XM1

* MIRROR LOAD
XM3 dio dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2 ; W/L=2 keeps its gm low, 512 um2 for matching, lvt for pair headroom
XM4 out1 dio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2 ; matched to XM3

* HYSTERESIS
* About 0.2 uA more into out1 while cmp is high, near 0.4 mV at the input. At a
* final code whose residual is a fraction of a millivolt, the pair's remaining
* kickback otherwise toggles cmp every few hundred nanoseconds.
XH_SW out1 cmp hyst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH_SRC hyst sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L of a seventh of a bias unit's

* OUTPUT INVERTER
* The pull-down is a 15 uA sink, as in each load device, so the trip point
* follows the mirror voltage and adds almost no systematic offset.
XM5 cmp out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same W/L as the load, small to keep out1 fast
XN7 cmp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 3 bias units, 15 uA
XN8 cmp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN9 cmp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit

* WIRE LOAD
* Estimates until the block is drawn.
C1 tail vss 5f
C2 out1 vss 5f
C3 dio vss 5f
C4 cmp vss 5f
C5 bias_gate vss 5f
C6 en_b vss 2f
C7 sink_gate vss 3f
C8 hyst vss 1f
.ends comparator
