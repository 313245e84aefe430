Parallel RC load on one 50 ohm port
.param rload=80
.param cload=1e-12

* PORT
v1 s1 0 dc 0 ac 1
r1 s1 p1 50

* LOAD
rdut p1 0 {rload}
cdut p1 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 10 1e7 1e11
wrdata port.txt v(p1)
.endc
.end
