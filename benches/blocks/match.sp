* match: worst S11 of the drawn input match on its board, loaded by M1's gate
.include benches/fixtures/coils.inc

* GATE OF M1 WITH ITS DEGENERATION AT F0, FROM SIZING/MATCH.PY
.param gate_r=31.4 gate_c=1352f

* 50 OHM PORT AT THE PAD
Vport port 0 dc 0 ac 1
Rport port rf_in 50

Xdut rf_in res1 res2 g1 vss_rf lna_match

* COILS, Q = 30 AT 2.45 GHZ
L1 res1 l1_tap {coil1}
R1 l1_tap 0 {15.394e9*coil1/30}
L2 res2 l2_tap {coil2}
R2 l2_tap 0 {15.394e9*coil2/30}

* PAD AND ESD CAPACITANCE, VSS_RF BOND WIRE
Cpad_rf rf_in vss_rf 150f
Cpad_res1 res1 vss_rf 150f
Cpad_res2 res2 vss_rf 150f
Lbond_vss_rf vss_rf 0 0.5n

Rgate g1 gate_mid {gate_r}
Cgate gate_mid 0 {gate_c}
* DC path for the gate node, which R_B gives in the macro
Rgate_dc g1 0 1g

.control
set num_threads=1
ac lin 101 2.2e9 2.7e9
let s11 = db(2 * v(rf_in) - 1)
let worst = vecmax(s11)
echo "s11_db = $&worst"
.endc
.end
