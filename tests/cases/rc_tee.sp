RC low-pass tee between two 50 ohm ports
.param rseries1=40
.param cshunt=3e-12
.param rseries2=25

* PORTS
v1 s1 0 dc 0 ac 1
r1 s1 p1 50
r2 p2 s2 50
v2 s2 0 dc 0 ac 0

* NETWORK
rdut1 p1 mid {rseries1}
cdut mid 0 {cshunt}
rdut2 mid p2 {rseries2}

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
