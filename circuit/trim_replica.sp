.subckt trim_replica vss ia ib va vb

* M_A
* ia and ib are the force pins, va and vb the sense pins, joined by the diode's poly gate strap.
XMA ia va vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64 ; 8 of M1's 4 um fingers, so M1 = 30 x M_A and sigma Vgs near 3.2 mV
XRA ia va sky130_fd_pr__res_generic_po w=1 l=1 ; gate strap

* M_B, K = 16
XMB1 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64 ; same fingers as M_A, K = 16 for the largest slope of va - vb
XMB2 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB3 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB4 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB5 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB6 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB7 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB8 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB9 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB10 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB11 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB12 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB13 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB14 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB15 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XMB16 ib vb s vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.28 as=5.28 pd=34.64 ps=34.64
XRB ib vb sky130_fd_pr__res_generic_po w=1 l=1 ; gate strap

* DUMMIES
* One tied-off finger at each end of the three diffusions, M_B's beside its source
XDB1 s vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XDB2 s vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XDA1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XDA2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XDB3 s vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XDB4 s vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62
XRS s vss sky130_fd_pr__res_generic_po w=8 l=95 ; R_S, 566 ohm sets gm of M_A, and so of M1, 10 % above the first cut's for noise margin when hot
.ends trim_replica
