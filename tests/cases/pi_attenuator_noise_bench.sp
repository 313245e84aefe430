Matched 6 dB pi attenuator at 290 K, driven as the noise bench drives the LNA
.param loss_db=6
.param k={pow(10, loss_db/20)}
.param rshunt={50*(k+1)/(k-1)}
.param rseries={50*(k*k-1)/(2*k)}

* SOURCE AND LOAD
* The source resistor is noiseless as in benches/noise.sp, so the post adds its 290 K.
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in 50 noisy=0
rload mix 0 50 noisy=0

* ATTENUATOR
rsh1 rf_in 0 {rshunt}
rse rf_in mix {rseries}
rsh2 mix 0 {rshunt}

.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(mix) vport1 lin 3 2.44e9 2.46e9 1
setplot previous
wrdata noise.txt all
.endc
.end
