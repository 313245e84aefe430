* held: trim at the corner temperature, then S11, gain and NF at the other end of the range with the code held
.include benches/fixtures/rig.sp

.include benches/fixtures/temperature.sp

* source noiseless as in the noise bench; the post adds its 290 K
Vport1 port1 0 dc 0 ac 1
Rport1 port1 rf_in 50 noisy=0

* ngspice's .noise needs SPARSE 1.3, not the configuration's KLU
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc

.include benches/held_temperature.inc

ac lin 101 2.0e9 3.0e9
wrdata held_ac.txt v(rf_in) v(mix)
noise v(mix) vport1 lin 3 2.44e9 2.46e9
setplot previous
wrdata held_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
