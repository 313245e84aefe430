Parallel RC load on a 50 ohm port at rf_in, with mix tied to rf_in
.param rsource=50
.param rload=80
.param cload=1e-12

* PORT 1 AT RF_IN
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in {rsource}

* LOAD
rdut rf_in 0 {rload}
cdut rf_in 0 {cload}
vlink rf_in mix 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 101 2.0e9 3.0e9
wrdata ac_match.txt v(rf_in) v(mix)
.endc
.end
