.subckt bias vdd vss ibias en test_en vbn vbn_cmp vcas vbp sleep det_en

* ENABLE
XEN_N sleep en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives stage 2's 480 um header gate, about 1 pF, in a few ns
XEN_P sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XON_N awake sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON_P awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN SWITCHES
* The chip's reference is off while en is low, and ibias is clamped so that
* it cannot float up to the supply through the ESD diode. The diode is cut
* from awake, one inverter after the clamp's gate, so that the reference still
* falling after en finds the clamp on: cut first, it drove ibias to 6.5 V at tt.
XREF_ON ibias awake ref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; under 10 mV at 20 uA at ss_cold
XREF_CLAMP ibias sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_OFF vbn sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVCAS_OFF vcas sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_OFF vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DETECTOR ENABLE
* test_en reaches the detector only while en is high.
XDN_P1 det_en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN_P2 det_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN_N1 det_en_b en dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN_N2 dn test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDE_N det_en det_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDE_P det_en det_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE DIODE
* Unit nfet for every vbn mirror: W=8 L=2 carries 5 uA.
XN1 ref ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 4 units share 20 uA, VDSAT near 0.1 V, 16 um2 for matching
XN2 ref ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN3 ref ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN4 ref ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit

* VBN FILTER
* The diode is closed on its own drain and vbn is a filtered copy, so the filter
* sits outside the diode loop and cannot make it ring.
XRF ref vbn sky130_fd_pr__res_generic_po w=1 l=220 ; 10 kOhm
XCF vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 ; 1 pF, corner near 16 MHz

* COMPARATOR BRANCH
* The comparator's output sink kicks its bias gate by tens of millivolts at
* each edge, so it gets a diode of its own behind a pfet mirror, and no kick
* reaches ibias, vbn or the DAC reference.
XN11 cmp_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; one unit, 5 uA
XP3 cmp_ref cmp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 vbn_cmp cmp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN12 vbn_cmp vbn_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; diode unit of the comparator's sinks
XCF_CMP vbn_cmp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 ; 1 pF

* VBP
XN5 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 4 units, 20 uA
XN6 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN7 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XN8 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit
XP1 vbp vbp hp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; load unit, each copy on vbp carries 20 uA

* VBP HEADERS
* M4 sits under a 480 um header in stage 2, so each load unit on vbp gets one
* of 1/200 of its width: the same drop at the same current density keeps the
* mirror ratio.
XH1 hp1 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XH2 hp2 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38

* VBP DECOUPLING
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 ; 1 pF to vdd, the rail M4 and the diode share

* VCAS
* vcas = Vgs of XN9 at M2's current density plus the triode drop of XN10,
* which follows M1's VDSAT over corners and holds M1 near 0.4 V of Vds.
XP2 vcas vbp hp2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one load unit, 20 uA
XN9 vcas vcas x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 uA/um as in M2, same L and body effect
XN10 x vcas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; triode, about 0.45 V at 20 uA, so M1 keeps 0.4 V of Vds

* VCAS DECOUPLING
XCCAS vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 ; 1 pF here, 2 pF more at M2's gate

* WIRE LOAD
* Estimates until the block is drawn.
C1 ibias vss 5f
C8 ref vss 5f
C9 sleep vss 20f
C15 awake vss 2f
C10 det_en vss 10f
C11 det_en_b vss 2f
C12 dn vss 1f
C13 hp1 vss 1f
C14 hp2 vss 1f
C2 vbn vss 10f
C3 vbp vss 5f
C4 vcas vss 5f
C5 x vss 2f
C6 vbn_cmp vss 5f
C7 cmp_ref vss 2f
.ends bias
