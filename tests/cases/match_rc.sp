RC low-pass from a 50 ohm port at rf_in into a loaded mix node, swept as the ac bench
.param rsource=50
.param rseries=30
.param cshunt=1e-12
.param rload=100

* PORT 1 AT RF_IN
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in {rsource}

* PORT 2 AT MIX, CONNECTED ONLY FOR MU
vport2 port2 0 dc 0 ac 0
rport2 port2 mix 1e12

* NETWORK
rdut rf_in mix {rseries}
cdut mix 0 {cshunt}
rdut_load mix 0 {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 101 2.0e9 3.0e9
wrdata ac_match.txt v(rf_in) v(mix)

alter @rport2[resistance] = 50
ac lin 991 0.1e9 10e9
wrdata ac_forward.txt v(rf_in) v(mix)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 991 0.1e9 10e9
wrdata ac_reverse.txt v(rf_in) v(mix)
.endc
.end
