.subckt lna_stage2 out1 mix vbp vdd vss vss_rf sleep
* COUPLING
* 2 pF against the 5 kohm bias path and the M3 gate, under 0.1 dB of loss at 2.45 GHz
* Two equal units, because the kit limits a MIM plate to 30 um; together the 1946 fF of one 31 um plate
XCc1 out1 g3 sky130_fd_pr__cap_mim_m3_1 w=21.865 l=21.865
XCc2 out1 g3 sky130_fd_pr__cap_mim_m3_1 w=21.865 l=21.865

* DRIVER
* 160 um at 4 mA: gm 40 mS, Cgs near 0.12 pF on out1; one row of 4 um fingers, junctions as drawn
XM3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
* 12 ohm of degeneration: enough for linearity now that the shunt load holds the mix swing down
XRs3 s3 vss sky130_fd_pr__res_generic_po w=20 l=5.2
* 200 units of the vbp reference (20 uA each) give 4 mA; lvt keeps vbp and M4 clear of the rail at -40 C and 1.62 V
* Drawn as four rows of 25 fingers of 4 um, one instance a row; each row ends in a d3 column
XM4a d3 vbp s4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
XM4b d3 vbp s4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
XM4c d3 vbp s4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
XM4d d3 vbp s4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
* HEADER
* Off, M4 alone leaks about 10 uA at ff, 105 C; in series with this standard-Vt
* header it leaks 0.6 uA. 480 um drops under 40 mV at 4 mA at every corner, and
* the bias block's load units carry headers of 1/200 of it, so the mirror holds.
* Four rows of 30 fingers of 4 um over M4's, 1 mA a row; drains on s4
XHa s4 sleep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XHb s4 sleep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XHc s4 sleep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XHd s4 sleep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
* Rf sets the M3 gate at its drain's DC and loads the output little
XRf d3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=5

* GAIN-SETTING LOAD
* 72 ohm, AC-coupled, sets stage 2's gain near 3 dB; lowering gm3 instead would raise its input noise
* 2 pF in two units, 32 ohm at 2.45 GHz in series with the shunt
XCsh1 d3 sh sky130_fd_pr__cap_mim_m3_1 w=21.865 l=21.865
XCsh2 d3 sh sky130_fd_pr__cap_mim_m3_1 w=21.865 l=21.865
XRsh sh vss sky130_fd_pr__res_generic_po w=20 l=30

* VBP DECOUPLING
* M4's Cgd carries the mix swing into vbp, so vbp is held to vdd here
XCbp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCbp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* GROUND TIE
* M3's signal current returns through the vss bond wire and bounces vss by a quarter of the mix swing;
* the vss-referenced bias (vcas, va, vbn) carries that bounce to the first stage, which sits on vss_rf,
* and closes a loop near 3 GHz. 1 pF with 100 ohm ties the two grounds above 1.6 GHz and damps the
* vss to vss_rf resonance: mu rose from 0.85 to 1.50 at ff_cold in the extracted ac bench and S11 moved
* by 1.6 dB; 10 pF with 5 ohm moved S11 by 6 dB, 400 ohm left mu at 1.15. No DC path between the pins.
XCgnd gx vss sky130_fd_pr__cap_mim_m3_1 w=17.5 l=27.7
XRgnd gx vss_rf sky130_fd_pr__res_generic_po w=4 l=8.3

* OUTPUT
* 10 pF loses under 0.2 dB into the switch pair, 285 - j75 ohm at 2.45 GHz in the model bench's load run
* Six units of 28.95 um hold the 10.19 pF of the four 35.5 um plates drawn before
XCo1 d3 mix sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCo2 d3 mix sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCo3 d3 mix sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCo4 d3 mix sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCo5 d3 mix sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
XCo6 d3 mix sky130_fd_pr__cap_mim_m3_1 w=28.95 l=28.95
.ends lna_stage2
