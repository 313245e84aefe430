.subckt detector rf_in mix va test_en det det_in det_ref vdd vss
* ENABLE
XMinv_p test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMinv_n test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* FOLLOWER GATE BIAS
* 0.55 of vdd through a switched divider, so every follower is off with test_en low
XMbias_sw bias_top test_en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRbias_top bias_top vfb vss sky130_fd_pr__res_high_po w=0.35 l=62
XRbias_bot vfb vss vss sky130_fd_pr__res_high_po w=0.35 l=77
XCfb vfb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SINK BIAS FROM THE TRIMMED REPLICA
* a 0.42 um sink against M_A's 8 um carries about 2.4 uA, so each follower works in weak inversion
XMsink_on va test_en vsink vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMsink_off vsink test_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCsink vsink vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PAD FOLLOWER
* 28 fF from rf_in, under the 30 fF allowed on the pad
XCin rf_in g_in sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XRin vfb g_in vss sky130_fd_pr__res_high_po w=0.35 l=64
XMf_in vdd g_in det_in vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMs_in det_in vsink vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XChold_in det_in vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMoff_in det_in test_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* MIX FOLLOWER
* MIM-only divider of about 0.06 brings the mix swing down to the pad follower's at 21 dB of gain
XCtop mix g_mix sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XCbot g_mix vss sky130_fd_pr__cap_mim_m3_1 w=16.13 l=16.13
XRmix vfb g_mix vss sky130_fd_pr__res_high_po w=0.35 l=64
XMf_mix vdd g_mix det vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMs_mix det vsink vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XChold_mix det vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMoff_mix det test_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* IDLE FOLLOWER
XCidle g_idle vss sky130_fd_pr__cap_mim_m3_1 w=16.58 l=16.58
XRidle vfb g_idle vss sky130_fd_pr__res_high_po w=0.35 l=64
XMf_ref vdd g_idle det_ref vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMs_ref det_ref vsink vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XChold_ref det_ref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMoff_ref det_ref test_en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* WIRE ESTIMATES
Cw_g_in g_in vss 3f
Cw_g_mix g_mix vss 3f
Cw_g_idle g_idle vss 3f
Cw_det det vss 5f
Cw_det_in det_in vss 5f
Cw_det_ref det_ref vss 5f
Cw_vfb vfb vss 3f
Cw_vsink vsink vss 3f
Cw_en test_en_b vss 2f
.ends detector
