Matched 6 dB pi attenuator between two 50 ohm ports
.param loss_db=6
.param k={pow(10, loss_db/20)}
.param rshunt={50*(k+1)/(k-1)}
.param rseries={50*(k*k-1)/(2*k)}

* PORTS
v1 s1 0 dc 0 ac 1
r1 s1 p1 50
r2 p2 s2 50
v2 s2 0 dc 0 ac 0

* NETWORK
rsh1 p1 0 {rshunt}
rse p1 p2 {rseries}
rsh2 p2 0 {rshunt}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 10 1e7 1e11
wrdata forward.txt v(p1) v(p2)
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec 10 1e7 1e11
wrdata reverse.txt v(p1) v(p2)
.endc
.end
