* testmode: gain read from the DC pins against the transient gain, -30 dBm CW
.include benches/fixtures/rig.sp

* PORT 1, SOURCE OFF UNTIL 100 NS, THEN -30 DBM AVAILABLE
Bport1 port1 0 V = pwl(time, 0, 0, 100e-9, 0, 101e-9, 0.02, 1, 0.02) * sin(1.5393804e10 * time)
Rport1 port1 rf_in 50

* readings of a few microvolts need a tight tolerance
.options reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc
alter @vtest_en[dc] = $trim_supply

tran 2p 400n 0 10p
wrdata testmode.txt v(rf_in) v(mix) v(det) v(det_in) v(det_ref)
.endc
.end
