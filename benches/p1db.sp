* p1db: input steps at 2.45 GHz, schematic transient
.include benches/fixtures/rig.sp

.include benches/fixtures/steps.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc

* at most 10 ps a step, 41 points an RF period: against 4 ps, IP1dB moved by
* 0.02 dB (p1db at tt on the extracted core) in a third of the time
tran 2p 102n 0 10p
wrdata p1db.txt v(rf_in) v(xdut.g1) v(xdut.out1) v(mix)
.endc
.end
