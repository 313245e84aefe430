trim loop: bias, trim DAC, replica and comparator with a first-stage stand-in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/bias.sp
.include ../circuit/trim_dac.sp
.include ../circuit/trim_replica.sp
.include ../circuit/comparator.sp

.param vdd=1.8
.param code4=1 code3=0 code2=0 code1=0 code0=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd ibias 20u
Rref vdd ibias 1Meg

* CODE PINS
Vcode4 code4 0 {code4*vdd}
Vcode3 code3 0 {code3*vdd}
Vcode2 code2 0 {code2*vdd}
Vcode1 code1 0 {code1*vdd}
Vcode0 code0 0 {code0*vdd}

* TRIM LOOP
Xbias vdd 0 ibias vbn vcas vbp bias
Xdac vdd 0 vbn code0 code1 code2 code3 code4 ia ib trim_dac
Xreplica 0 ia ib va vb trim_replica
Xcomparator vdd 0 vbn va vb cmp comparator
Ccmp cmp 0 5f

* FIRST-STAGE STAND-IN
XRB va g1 sky130_fd_pr__res_generic_po w=0.5 l=231
XM1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=96 ad=27.8 as=28.1 pd=290 ps=292
Vd1 d1 0 0.5

.control
set num_threads=1

* UNTRIMMED, CODE 16
op
let core_untrimmed = -1000*i(Vd1)
echo "core_untrimmed_ma = $&core_untrimmed"

.include trim_search.inc

* TRIMMED
op
let core = -1000*i(Vd1)
let va_minus_vb = 1000*(v(va)-v(vb))
let idd_blocks = 1e6*(-i(Vdd))
echo "core_ma = $&core"
echo "va_minus_vb_mv = $&va_minus_vb"
echo "supply current with the reference: $&idd_blocks uA"
.endc
.end
