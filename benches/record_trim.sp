* record_trim: the fitted model's gain and supply current at every trim code
.include benches/fixtures/mixer.sp
.include lna_blocks.mod

* PORT AT THE PAD, MODEL AND MIXER AS IN THE MODEL BENCH
Vport1 port1 0 dc 0 ac 1
Rport1 port1 rf_in 50 noisy=0
Nlna rf_in mix vdd 0 lna_blocks
Vsupply vdd 0 {vdd}

Rmixer_link mix mixer_in 1m
Xmixer mixer_in if_bias mixer
Vif_bias if_bias 0 0.5

.control
set num_threads=1
set numdgt=12
.include benches/model_code_sweep.inc
.endc
.end
