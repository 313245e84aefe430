.subckt lna_stage2 out1 mix vbp vdd vss
* COUPLING
* 2 pF against the 5 kohm bias path and the M3 gate, under 0.1 dB of loss at 2.45 GHz
XCc out1 g3 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* DRIVER
* 80 fingers at 4 mA: gm 40 mS, Cgs near 0.12 pF on out1
XM3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=80 ad=23 as=24 pd=23 ps=28
* 12 ohm of degeneration: enough for linearity now that the shunt load holds the mix swing down
XRs3 s3 vss sky130_fd_pr__res_generic_po w=20 l=5.2
* 200 units of the vbp reference (20 uA each) give 4 mA; lvt keeps vbp and M4 clear of the rail at -40 C and 1.62 V
XM4 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=400 nf=200 ad=58 as=59 pd=58 ps=63
* Rf sets the M3 gate at its drain's DC and loads the output little
XRf d3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=5

* GAIN-SETTING LOAD
* 72 ohm, AC-coupled, sets stage 2's gain near 3 dB; lowering gm3 instead would raise its input noise
XCsh d3 sh sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF, 32 ohm at 2.45 GHz in series with the shunt
XRsh sh vss sky130_fd_pr__res_generic_po w=20 l=30

* VBP DECOUPLING
* M4's Cgd carries the mix swing into vbp, so vbp is held to vdd here
XCbp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCbp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* OUTPUT
* 10 pF loses under 0.2 dB into the 140 - j65 ohm of the switch pair
XCo1 d3 mix sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCo2 d3 mix sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCo3 d3 mix sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCo4 d3 mix sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5

* WIRE ESTIMATES
Cw_g3 g3 vss 5f
Cw_d3 d3 vss 15f
Cw_s3 s3 vss 5f
Cw_mix mix vss 10f
.ends lna_stage2
