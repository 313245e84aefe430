.subckt trim_replica vss ia ib va vb

* M_A
* ia and ib are the force pins, va and vb the sense pins, joined by the diode's poly gate strap.
XMA ia va vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; four fingers of M1, so M1 = 120 x M_A and sigma Vgs is 6.5 mV
XRA ia va sky130_fd_pr__res_generic_po w=1 l=1 ; gate strap

* M_B, K = 16
XMB1 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; same finger as M_A, K = 16 for the largest slope of va - vb
XMB2 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB3 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB4 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB5 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB6 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB7 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB8 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB9 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB10 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB11 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB12 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB13 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB14 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB15 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XMB16 ib vb s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=8.3 ps=10.4 ; copy
XRB ib vb sky130_fd_pr__res_generic_po w=1 l=1 ; gate strap
XRS s vss sky130_fd_pr__res_generic_po w=2 l=105 ; R_S, 2.5 kOhm puts the typical balance at code 16, w=2 for matching

* WIRE LOAD
* Estimates until the block is drawn.
C1 ia vss 5f
C2 va vss 5f
C3 ib vss 5f
C4 vb vss 5f
C5 s vss 5f
.ends trim_replica
