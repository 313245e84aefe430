* p1db: input steps at 2.45 GHz, schematic transient
.include benches/fixtures/rig.sp

* PORT 1, EMF STEPPED FROM -40 TO 0 DBM AVAILABLE IN 6 NS STEPS
Bport1 port1 0 V = pwl(time, 0, 0.00632, 6e-09, 0.00632, 6.2e-09, 0.01262, 1.2e-08, 0.01262, 1.22e-08, 0.02000, 1.8e-08, 0.02000, 1.82e-08, 0.02825, 2.4e-08, 0.02825, 2.42e-08, 0.03991, 3e-08, 0.03991, 3.02e-08, 0.05024, 3.6e-08, 0.05024, 3.62e-08, 0.06325, 4.2e-08, 0.06325, 4.22e-08, 0.07962, 4.8e-08, 0.07962, 4.82e-08, 0.10024, 5.4e-08, 0.10024, 5.42e-08, 0.12619, 6e-08, 0.12619, 6.02e-08, 0.15887, 6.6e-08, 0.15887, 6.62e-08, 0.20000, 7.2e-08, 0.20000, 7.22e-08, 0.25179, 7.8e-08, 0.25179, 7.82e-08, 0.31698, 8.4e-08, 0.31698, 8.42e-08, 0.39905, 9e-08, 0.39905, 9.02e-08, 0.50238, 9.6e-08, 0.50238, 9.62e-08, 0.63246, 1.02e-07, 0.63246) * sin(1.5393804e10 * time)
Rport1 port1 rf_in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc

tran 2p 102n 0 4p
wrdata p1db.txt v(rf_in) v(xdut.g1) v(xdut.out1) v(mix)
.endc
.end
