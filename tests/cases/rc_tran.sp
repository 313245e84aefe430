RC low-pass driven by a 2.45 GHz sine with an offset
.param rseries=100
.param cshunt=0.5e-12

vs src 0 dc 0 sin(0.3 0.1 2.45e9)
rdut src out {rseries}
cdut out 0 {cshunt}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1e-12 4e-9 0 4e-12
wrdata tran.txt v(out) v(src)
.endc
.end
