* model_rlc: the model's match and first stage as plain elements
.param cin = 0.2e-12
.param c01 = 1.1e-12
.param l1 = 2.7e-9
.param c1 = 0.5e-12
.param r1 = 800
.param c12 = 0.5e-12
.param l2 = 2.575e-9
.param c2 = 0.9e-12
.param r2 = 600
.param c23 = 8.32e-12
.param rb = 20e3
.param cgs = 0.8e-12
.param ls = 0.9e-9
.param gm = 0.05
.param rl = 170
.param cl = 0.5e-12

Vport1 port1 0 dc 0 ac 1
Rport1 port1 rf_in 50

* MATCH
Cin rf_in 0 {cin}
C01 rf_in res1 {c01}
L1 res1 0 {l1}
C1 res1 0 {c1}
R1 res1 0 {r1}
C12 res1 res2 {c12}
L2 res2 0 {l2}
C2 res2 0 {c2}
R2 res2 0 {r2}
C23 res2 gate {c23}
Rb gate 0 {rb}

* DEGENERATED FIRST STAGE
Cgs gate src {cgs}
Ls src 0 {ls}
Gm out1 src gate src {gm}
Rl out1 0 {rl}
Cl out1 0 {cl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 46 2.0e9 2.9e9
wrdata model_rlc.txt v(rf_in) v(res2) v(out1)
.endc
.end
