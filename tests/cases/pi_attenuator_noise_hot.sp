Matched 6 dB pi attenuator noise at 105 C with a noiseless source
.param loss_db=6
.param k={pow(10, loss_db/20)}
.param rshunt={50*(k+1)/(k-1)}
.param rseries={50*(k*k-1)/(2*k)}

* SOURCE AND LOAD
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
rload out 0 50 noisy=0

* ATTENUATOR
rsh1 in 0 {rshunt}
rse in out {rseries}
rsh2 out 0 {rshunt}

.temp 105

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(out) vs lin 5 0.5e9 2.5e9 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
