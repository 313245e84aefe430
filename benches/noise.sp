* noise: NF at 2.45 GHz with a noiseless 50 ohm source standing for one at 290 K
.include benches/fixtures/rig.sp

* ngspice 45 puts an instance temp on a resistor off by TNOM, so the source is noiseless and the post adds 290 K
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

noise v(mix) vport1 lin 3 2.44e9 2.46e9 1
setplot previous
echo "noise plot: $curplottitle"
wrdata noise.txt all
.endc
.end
