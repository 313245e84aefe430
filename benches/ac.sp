* ac: S11 and gain into the mixer, then mu with 50 ohm ports
.include benches/fixtures/rig.sp

* PORT 1 AT THE PAD
Vport1 port1 0 dc 0 ac 1
Rport1 port1 rf_in 50

* PORT 2 AT MIX, CONNECTED ONLY FOR MU
Vport2 port2 0 dc 0 ac 0
Rport2 port2 mix 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc

* S11 AND GAIN, MIXER IN PLACE
ac lin 101 2.0e9 3.0e9
wrdata ac_match.txt v(rf_in) v(mix)

* MU, MIXER REMOVED AND BOTH PORTS AT 50 OHM
alter @rmixer_link[resistance] = 1e12
alter @rport2[resistance] = 50
ac lin 991 0.1e9 10e9
wrdata ac_forward.txt v(rf_in) v(mix)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 991 0.1e9 10e9
wrdata ac_reverse.txt v(rf_in) v(mix)
.endc
.end
