* model_compression: short input steps at 2.45 GHz for the model's compression law
.include benches/fixtures/rig.sp
.include model_steps.inc
Rport1 emf rf_in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc

* eight steps of 6 ns, at most 10 ps a step as in the p1db bench
tran 2p 48n 0 10p
wrdata model_compression.txt v(rf_in) v(mix)
.endc
.end
