* model_response: the fitted Verilog-A model between the 50 ohm port and the mixer
.include benches/fixtures/mixer.sp
.include lna_blocks.mod
.include model_steps.inc

* PORT 1 AT THE PAD, AS IN THE TRANSISTOR RUNS
Vport1 port1 emf dc 0 ac 1
Rport1 port1 rf_in 50 noisy=0

Nlna rf_in mix vdd 0 lna_blocks
Vsupply vdd 0 {vdd}

* MIXER SWITCH PAIR, SOURCES ON MIX
Rmixer_link mix mixer_in 1m
Xmixer mixer_in if_bias mixer
Vif_bias if_bias 0 0.5

* KLU gives wrong .noise results, so this deck keeps SPARSE 1.3
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

ac lin 46 2.0e9 2.9e9
wrdata model_response_ac.txt v(rf_in) v(mix)

noise v(mix) vport1 lin 19 2.0e9 2.9e9
setplot previous
wrdata model_response_noise.txt inoise_spectrum onoise_spectrum

tran 2p 48n 0 10p
wrdata model_response_tran.txt v(rf_in) v(mix)

.include benches/model_code_sweep.inc
.endc
.end
