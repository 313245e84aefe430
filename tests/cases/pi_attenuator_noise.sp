Matched 6 dB pi attenuator noise at 290 K
.param loss_db=6
.param k={pow(10, loss_db/20)}
.param rshunt={50*(k+1)/(k-1)}
.param rseries={50*(k*k-1)/(2*k)}

* SOURCE AND LOAD
* The load is noiseless because the noise figure excludes the next stage.
vs src 0 dc 0 ac 1
rs src in 50
rload out 0 50 noisy=0

* ATTENUATOR
rsh1 in 0 {rshunt}
rse in out {rseries}
rsh2 out 0 {rshunt}

* Every resistor, the source one included, is at 290 K.
.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(out) vs lin 1 1e9 1e9 1
setplot noise1
wrdata noise.txt all
.endc
.end
