* block_stage2: lna_stage2 alone at the macro's vbp, into the mixer and into its centre impedance
.include benches/fixtures/mixer.sp
.include block_bias.inc
Vdd vdd 0 {bias_vdd}
Vbp vbp 0 {bias_vbp}

* OUT1 DRIVEN THROUGH THE FIRST STAGE'S R_L
Vdrive drive steps dc 0 ac 1
Rdrive drive out1 {bias_rl} noisy=0
.include block_stage2_steps.inc

* stage 2's signal current returns through the board's vss and vss_rf bond wires, as in the macro
Xblock out1 mix vbp vdd vss vss_rf 0 lna_stage2
Lbond_vss vss 0 0.5n
Lbond_vss_rf vss_rf 0 0.5n

* MIXER SWITCH PAIR, SOURCES ON MIX
Rmixer_link mix mixer_in 1m
Xmixer mixer_in if_bias mixer
Vif_bias if_bias 0 0.5

* OUTPUT PORT, CONNECTED ONLY FOR THE OUTPUT IMPEDANCE
Iport 0 mix dc 0 ac 0

* LINEAR LOAD OF THE MIXER'S IMPEDANCE AT 2.45 GHZ, CONNECTED ONLY FOR THE COMPRESSION RUN
Rlinear_link mix linear_top 1e12
Rlinear linear_top linear_mid {bias_load_r}
Clinear linear_mid 0 {bias_load_c}

* KLU gives wrong .noise results, so this deck keeps SPARSE 1.3
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* GAIN AND INPUT ADMITTANCE INTO THE MIXER
ac lin 19 2.0e9 2.9e9
wrdata block_stage2_ac.txt v(out1) v(mix) v(xblock.d3) i(vdrive)
destroy all

noise v(mix) vdrive lin 19 2.0e9 2.9e9 1
setplot previous
wrdata block_stage2_noise.txt all
destroy all

* OUTPUT IMPEDANCE, MIXER REMOVED
* d3 is read in both runs, which parts the output into the drain, Co and mix's own shunt.
alter @rmixer_link[resistance] = 1e12
alter @vdrive[acmag] = 0
alter @iport[acmag] = 1
ac lin 19 2.0e9 2.9e9
wrdata block_stage2_output.txt v(mix) v(xblock.d3)
destroy all

* COMPRESSION INTO THE LINEAR LOAD, OUT1 DRIVEN IN STEPS
alter @rlinear_link[resistance] = 1m
alter @rdrive[resistance] = 1m
alter @iport[acmag] = 0
tran 2p 48n 0 10p
wrdata block_stage2_tran.txt v(out1) v(mix)
.endc
.end
