.subckt detector rf_in mix va vbn test_en det det_in det_ref vdd vss
* ENABLE
XMinv_p test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMinv_n test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* FOLLOWER GATE BIAS
* 0.84 of vdd through a switched divider, so every follower is off with test_en low
* and the amplifier outputs rest near mid-supply, with room for the offsets.
* The RF gates pump their bias nodes up by a fraction of a millivolt; a 4 kohm
* source keeps vfb, and so the idle follower, from following them.
XMbias_sw bias_top test_en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XRbias_top bias_top vfb vss sky130_fd_pr__res_high_po w=1.41 l=5
XRbias_bot vfb vss vss sky130_fd_pr__res_high_po w=1.41 l=27
XCfb vfb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SINK BIAS FROM THE TRIMMED REPLICA
* The sinks stay biased in both modes. Their gates hold a changing channel charge
* as the followers wake, and the resistor keeps that charge off va.
XRsink va vsink vss sky130_fd_pr__res_high_po w=0.35 l=213 ; 200 kohm into 2.6 pF of sink gates, 0.5 us
XCsink vsink vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PAD FOLLOWER
* 28 fF from rf_in, under the 30 fF allowed on the pad
XCin rf_in g_in sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XRin vfb g_in vss sky130_fd_pr__res_high_po w=0.35 l=64
XMf_in vdd g_in in_f vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; small, because its gate capacitance divides the 28 fF coupling
XMs_in in_f vsink vss vss sky130_fd_pr__nfet_01v8 L=8 W=4.2 nf=1 ad=1.22 as=1.22 pd=9.0 ps=9.0 ; 34 um2 sink of 2.5 uA, so the follower stays in weak inversion
XChold_in in_f vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* MIX FOLLOWER
* MIM-only divider of about 0.09 brings the mix swing near the pad follower's at 17.5 dB of gain
XCtop mix g_mix sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XCbot g_mix vss sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XRmix vfb g_mix vss sky130_fd_pr__res_high_po w=0.35 l=6.4 ; 6 kohm: Cbot shunts the RF anyway, and a low source keeps the slow drift of the mix DC off the gate
XMf_mix vdd g_mix mix_f vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; four pad followers at four times the current: same Vgs, a quarter of the flicker; Cbot takes up the gate
XMs_mix mix_f vsink vss vss sky130_fd_pr__nfet_01v8 L=8 W=16.8 nf=4 ad=2.44 as=3.05 pd=19.2 ps=24.0 ; four sinks, 10 uA
XChold_mix mix_f vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* IDLE FOLLOWER
* Its output drives only the reference path's amplifier and the buffer, not a pin.
XCidle g_idle vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XRidle vfb g_idle vss sky130_fd_pr__res_high_po w=0.35 l=64
XMf_ref vdd g_idle ref_f vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; as the mix follower
XMs_ref ref_f vsink vss vss sky130_fd_pr__nfet_01v8 L=8 W=16.8 nf=4 ad=2.44 as=3.05 pd=19.2 ps=24.0 ; four sinks, 10 uA
XChold_ref ref_f vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* AMPLIFIER BIAS
* From vbn, not from the replica: with the CW source on, M1's gate rectifies and
* moves va by a few millivolts, which would move the amplifiers' offsets.
* The branch is always on, so no switched gate lands on vbn. Its gates sit
* behind an RC of their own: vdd's RF reaches pdiode, and through the mirror's
* Cgd on vbn it came back to M1's gate and moved S11 by 0.7 dB.
XRab_gate vbn vbn_det vss sky130_fd_pr__res_high_po w=0.35 l=107 ; 100 kohm
XCab_gate vbn_det vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF
XMab_n1 pdiode vbn_det vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; three vbn units, 15 uA
XMab_n2 pdiode vbn_det vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMab_n3 pdiode vbn_det vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMab_p pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCab pdiode vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
* Test mode switches only pb, and behind a resistor, so its charge reaches the diode slowly.
XRab pdiode pb vss sky130_fd_pr__res_high_po w=0.35 l=107 ; 100 kohm into the amplifiers' 1.2 pF of gate
XMab_off pb test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AMPLIFIER, MIX PATH
* gain 1 + 40 units over 1 unit from ref_buf, the buffered idle follower, so only resistor ratios set it
XAmix_tail tail_mix pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 56 uA at tt, four reference units, for the input pair's gm
XAmix_inn d1_mix fb_mix tail_mix vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; 32 um2, so 3 sigma of offset is under 3 mV
XAmix_inp o1_mix mix_f tail_mix vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; matched to the inverting input
XAmix_ld1 d1_mix d1_mix vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; L 4: half the gm and twice the area of L 2, a quarter of the flicker at the input
XAmix_ld2 o1_mix d1_mix vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XAmix_cs det o1_mix vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; short, so that little gate capacitance on the first stage lets the Miller capacitor split the poles
XAmix_src det pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.3 ps=45.8 ; 250 uA at tt, so the pin's 10 pF sits above the loop's crossover
XAmix_cc o1_mix det sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pF Miller
XAmix_r1 fb_mix ref_buf vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_1 fb_mix rmix1 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_2 rmix1 rmix2 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_3 rmix2 rmix3 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_4 rmix3 rmix4 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_5 rmix4 rmix5 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_6 rmix5 rmix6 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_7 rmix6 rmix7 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_8 rmix7 rmix8 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_9 rmix8 rmix9 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_10 rmix9 rmix10 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_11 rmix10 rmix11 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_12 rmix11 rmix12 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_13 rmix12 rmix13 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_14 rmix13 rmix14 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_15 rmix14 rmix15 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_16 rmix15 rmix16 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_17 rmix16 rmix17 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_18 rmix17 rmix18 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_19 rmix18 rmix19 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_20 rmix19 rmix20 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_21 rmix20 rmix21 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_22 rmix21 rmix22 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_23 rmix22 rmix23 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_24 rmix23 rmix24 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_25 rmix24 rmix25 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_26 rmix25 rmix26 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_27 rmix26 rmix27 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_28 rmix27 rmix28 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_29 rmix28 rmix29 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_30 rmix29 rmix30 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_31 rmix30 rmix31 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_32 rmix31 rmix32 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_33 rmix32 rmix33 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_34 rmix33 rmix34 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_35 rmix34 rmix35 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_36 rmix35 rmix36 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_37 rmix36 rmix37 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_38 rmix37 rmix38 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_39 rmix38 rmix39 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAmix_r2_40 rmix39 det vss sky130_fd_pr__res_high_po w=0.35 l=18

* AMPLIFIER, IN PATH
* gain 1 + 40 units over 1 unit from ref_buf, the buffered idle follower, so only resistor ratios set it
XAin_tail tail_in pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 56 uA at tt, four reference units, for the input pair's gm
XAin_inn d1_in fb_in tail_in vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; 32 um2, so 3 sigma of offset is under 3 mV
XAin_inp o1_in in_f tail_in vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; matched to the inverting input
XAin_ld1 d1_in d1_in vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; L 4: half the gm and twice the area of L 2, a quarter of the flicker at the input
XAin_ld2 o1_in d1_in vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XAin_cs det_in o1_in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; short, so that little gate capacitance on the first stage lets the Miller capacitor split the poles
XAin_src det_in pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.3 ps=45.8 ; 250 uA at tt, so the pin's 10 pF sits above the loop's crossover
XAin_cc o1_in det_in sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pF Miller
XAin_r1 fb_in ref_buf vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_1 fb_in rin1 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_2 rin1 rin2 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_3 rin2 rin3 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_4 rin3 rin4 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_5 rin4 rin5 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_6 rin5 rin6 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_7 rin6 rin7 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_8 rin7 rin8 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_9 rin8 rin9 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_10 rin9 rin10 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_11 rin10 rin11 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_12 rin11 rin12 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_13 rin12 rin13 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_14 rin13 rin14 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_15 rin14 rin15 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_16 rin15 rin16 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_17 rin16 rin17 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_18 rin17 rin18 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_19 rin18 rin19 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_20 rin19 rin20 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_21 rin20 rin21 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_22 rin21 rin22 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_23 rin22 rin23 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_24 rin23 rin24 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_25 rin24 rin25 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_26 rin25 rin26 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_27 rin26 rin27 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_28 rin27 rin28 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_29 rin28 rin29 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_30 rin29 rin30 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_31 rin30 rin31 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_32 rin31 rin32 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_33 rin32 rin33 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_34 rin33 rin34 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_35 rin34 rin35 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_36 rin35 rin36 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_37 rin36 rin37 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_38 rin37 rin38 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_39 rin38 rin39 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAin_r2_40 rin39 det_in vss sky130_fd_pr__res_high_po w=0.35 l=18

* AMPLIFIER, REFERENCE PATH
* The same amplifier on the idle follower drives det_ref, so the three pins settle
* alike and the meter's differences carry no tail of their reference.
* gain 1 + 40 units over 1 unit from ref_buf, the buffered idle follower, so only resistor ratios set it
XAr_tail tail_r pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 56 uA at tt, four reference units, for the input pair's gm
XAr_inn d1_r fb_r tail_r vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; 32 um2, so 3 sigma of offset is under 3 mV
XAr_inp o1_r ref_f tail_r vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; matched to the inverting input
XAr_ld1 d1_r d1_r vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; L 4: half the gm and twice the area of L 2, a quarter of the flicker at the input
XAr_ld2 o1_r d1_r vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XAr_cs det_ref o1_r vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 ; short, so that little gate capacitance on the first stage lets the Miller capacitor split the poles
XAr_src det_ref pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.3 ps=45.8 ; 250 uA at tt, so the pin's 10 pF sits above the loop's crossover
XAr_cc o1_r det_ref sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pF Miller
XAr_r1 fb_r ref_buf vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_1 fb_r rr1 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_2 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_3 rr2 rr3 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_4 rr3 rr4 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_5 rr4 rr5 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_6 rr5 rr6 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_7 rr6 rr7 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_8 rr7 rr8 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_9 rr8 rr9 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_10 rr9 rr10 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_11 rr10 rr11 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_12 rr11 rr12 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_13 rr12 rr13 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_14 rr13 rr14 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_15 rr14 rr15 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_16 rr15 rr16 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_17 rr16 rr17 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_18 rr17 rr18 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_19 rr18 rr19 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_20 rr19 rr20 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_21 rr20 rr21 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_22 rr21 rr22 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_23 rr22 rr23 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_24 rr23 rr24 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_25 rr24 rr25 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_26 rr25 rr26 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_27 rr26 rr27 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_28 rr27 rr28 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_29 rr28 rr29 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_30 rr29 rr30 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_31 rr30 rr31 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_32 rr31 rr32 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_33 rr32 rr33 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_34 rr33 rr34 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_35 rr34 rr35 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_36 rr35 rr36 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_37 rr36 rr37 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_38 rr37 rr38 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_39 rr38 rr39 vss sky130_fd_pr__res_high_po w=0.35 l=18
XAr_r2_40 rr39 det_ref vss sky130_fd_pr__res_high_po w=0.35 l=18

* REFERENCE BUFFER
* A unity-gain copy of the idle follower takes the three gain networks' current,
* which on the follower itself would move its output with the readings.
XAref_tail tail_ref pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 14 uA at tt (the 16 uA reference in its own W and L)
XAref_inn d1_ref ref_buf tail_ref vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=8 ad=4.64 as=5.8 pd=34.3 ps=45.8 ; 128 um2: the gain of 40 multiplies this pair's offset onto every pin
XAref_inp o1_ref ref_f tail_ref vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=32 nf=8 ad=4.64 as=5.8 pd=34.3 ps=45.8
XAref_ld1 d1_ref d1_ref vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; at a third of the pair's gm its offset counts little, and a small gate keeps the mirror pole high
XAref_ld2 o1_ref d1_ref vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAref_cs ref_buf o1_ref vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9
XAref_src ref_buf pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XAref_cc o1_ref ref_buf sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, for the larger pair's gm

* OUTPUTS HELD AT VSS IN NORMAL MODE
XMoff_det det test_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMoff_det_in det_in test_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMoff_det_ref det_ref test_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* WIRE ESTIMATES
Cw_g_in g_in vss 3f
Cw_g_mix g_mix vss 3f
Cw_g_idle g_idle vss 3f
Cw_in_f in_f vss 5f
Cw_mix_f mix_f vss 5f
Cw_ref_f ref_f vss 5f
Cw_det det vss 10f
Cw_det_in det_in vss 10f
Cw_det_ref det_ref vss 10f
Cw_vfb vfb vss 3f
Cw_vsink vsink vss 3f
Cw_pb pb vss 5f
Cw_pdiode pdiode vss 3f
Cw_vbn_det vbn_det vss 3f
Cw_ref_buf ref_buf vss 10f
Cw_en test_en_b vss 2f
.ends detector
