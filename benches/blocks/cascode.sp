* cascode: input resistance and gain of the drawn input stage at 2.45 GHz

* BIAS AS IN SIZING/MATCH.PY: M_A AT M1'S DENSITY, 180 UA, VCAS FROM THE BIAS BLOCK AT TT
Vdd vdd 0 {vdd}
XMA vb1 vb1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16 ad=4.64 as=5.22 pd=36.6 ps=38.7
Ia vdd vb1 180u
Vcas vcas 0 1.29

Xdut g1 src out1 vb1 vcas vdd 0 lna_cascode

* DEGENERATION LS, Q = 30 AT 2.45 GHZ, AND THE SRC PAD
Ls src ls_tap 0.9n
Rls ls_tap 0 0.4618
Cpad_src src 0 150f

* STAGE 2 INPUT
Cload out1 0 0.15p

* UNIT CURRENT INTO THE GATE: V(G1) IS THE INPUT IMPEDANCE
Iin 0 g1 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let rin = real(v(g1))
let gain = db(v(out1) / v(g1))
echo "rin_ohm = $&rin"
echo "gain_db = $&gain"
.endc
.end
