* model_transistor: trimmed bias, match, noise and output impedance of the macro
.include benches/fixtures/rig.sp

* PORT 1 AT THE PAD
* The source resistor is noiseless and the fit adds it at 290 K, as in the noise bench.
Vport1 port1 0 dc 0 ac 1
Rport1 port1 rf_in 50 noisy=0

* PORT 2 AT MIX, CONNECTED ONLY FOR THE OUTPUT IMPEDANCE
Vport2 port2 0 dc 0 ac 0
Rport2 port2 mix 1e12

* PROBE OF THE MIXER LOAD
Iprobe 0 mixer_in dc 0 ac 0

* KLU gives wrong .noise results, so this deck keeps SPARSE 1.3
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc

* TRIMMED BIAS FOR THE BLOCK RUNS
op
let bias_va = v(xdut.va)
let bias_vbn = v(xdut.vbn)
let bias_vcas = v(xdut.vcas)
let bias_vbp = v(xdut.vbp)
let bias_vdd = v(vdd) - v(vss)
let bias_out1 = v(xdut.out1)
let bias_core_a = i(v.xboard.vcore)
echo "bias_va = $&bias_va"
echo "bias_vbn = $&bias_vbn"
echo "bias_vcas = $&bias_vcas"
echo "bias_vbp = $&bias_vbp"
echo "bias_vdd = $&bias_vdd"
echo "bias_out1 = $&bias_out1"
echo "bias_core_a = $&bias_core_a"

* MATCH AND GAIN, MIXER IN PLACE
ac lin 46 2.0e9 2.9e9
wrdata model_match.txt v(rf_in) v(res2) v(xdut.out1) v(mix)

noise v(mix) vport1 lin 19 2.0e9 2.9e9 1
setplot previous
wrdata model_noise.txt all

* OUTPUT IMPEDANCE, MIXER REMOVED, PAD AT 50 OHM
alter @rmixer_link[resistance] = 1e12
alter @rport2[resistance] = 50
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 46 2.0e9 2.9e9
wrdata model_output.txt v(rf_in) v(mix)

* MIXER LOAD ALONE
alter @vport2[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 46 2.0e9 2.9e9
wrdata model_load.txt v(mixer_in)
.endc
.end
