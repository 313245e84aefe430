Resistive L-pad from rf_in to mix between two 50 ohm ports, swept as the ac bench
.param rseries=50
.param rshunt=50

* PORT 1 AT RF_IN
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in 50

* PORT 2 AT MIX
vport2 port2 0 dc 0 ac 0
rport2 port2 mix 50

* NETWORK
rdut rf_in mix {rseries}
rdut_shunt mix 0 {rshunt}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 991 0.1e9 10e9
wrdata ac_forward.txt v(rf_in) v(mix)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 991 0.1e9 10e9
wrdata ac_reverse.txt v(rf_in) v(mix)
.endc
.end
