* held_p1db: input steps at 2.45 GHz with the code held from the other end of the temperature range
.include benches/fixtures/rig.sp

.include benches/fixtures/steps.sp

.include benches/fixtures/temperature.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc

.include benches/held_temperature.inc

tran 2p 102n 0 4p
wrdata p1db.txt v(rf_in) v(xdut.g1) v(xdut.out1) v(mix)
.endc
.end
