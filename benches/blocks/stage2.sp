* stage2: gain from out1 to mix at 2.45 GHz, on the mixer's switch pair
.include benches/fixtures/mixer.sp
Vdd vdd 0 {vdd}

* STAGE 1 OUTPUT, ITS 170 OHM R_L AS THE SOURCE
Vsource source 0 dc 0 ac 1
Rsource source out1 170

* VBP FROM ONE PFET_01V8_LVT UNIT OF THE BIAS BLOCK
* The diode carries the 20 uA reference, so M4 mirrors it 200 times as in the macro.
* The unit carries its 1/200 share of M4's header, as in the bias block.
XPref vbp vbp href vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHref href 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
Iref vbp 0 20u

Xdut out1 mix vbp vdd 0 0 0 lna_stage2

* MIXER SWITCH PAIR, SOURCES ON MIX
Rmixer_link mix mixer_in 1m
Xmixer mixer_in if_bias mixer
Vif_bias if_bias 0 0.5

.control
set num_threads=1
op
let d3 = v(xdut.d3)
echo "d3_v = $&d3"
ac lin 1 2.45e9 2.45e9
let gain = db(v(mix) / v(out1))
echo "stage2_gain_db = $&gain"
.endc
.end
