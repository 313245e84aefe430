* block_cascode: lna_cascode alone at the macro's trimmed bias, then at every code's va
.include benches/fixtures/coils.inc
.include block_bias.inc
Vdd vdd 0 dc {bias_vdd} ac 0
Vb1 vb1 0 {bias_va}
Vcas vcas 0 {bias_vcas}

Xblock g1 src out1 vb1 vcas vdd 0 lna_cascode

* DC PATH OF SRC
* 1 H in place of Ls, so that the src port's admittance holds the block alone.
Ldc src ls_tap 1
Rls ls_tap ls_return {15.394e9*coil_src/30}
Vcore ls_return 0 0

* PORTS
* 1 F is open at DC and a short at 2.45 GHz, so the ports leave the bias alone.
Cport_g1 g1 port_g1 1
Vport_g1 port_g1 0 dc 0 ac 0
Cport_src src port_src 1
Vport_src port_src 0 dc 0 ac 0
Cport_out1 out1 port_out1 1
Vport_out1 port_out1 0 dc 0 ac 0

* KLU gives wrong .noise results, so this deck keeps SPARSE 1.3
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let block_core_a = i(vcore)
let block_out1 = v(out1)
echo "block_core_a = $&block_core_a"
echo "block_out1 = $&block_out1"

* ADMITTANCES, EACH PORT DRIVEN IN TURN
foreach port g1 src out1
  alter @vport_{$port}[acmag] = 1
  ac lin 19 2.0e9 2.9e9
  wrdata block_cascode_y_{$port}.txt i(vport_g1) i(vport_src) i(vport_out1)
  alter @vport_{$port}[acmag] = 0
  destroy all
end

* VDD'S DECOUPLING TO VSS_RF, EVERY PORT SHORTED
alter @vdd[acmag] = 1
ac lin 19 2.0e9 2.9e9
wrdata block_cascode_vdd.txt i(vdd)
alter @vdd[acmag] = 0
destroy all

* NOISE AT OUT1, OUT1'S PORT OPENED
alter cport_out1 = 1e-18
noise v(out1) vport_g1 lin 19 2.0e9 2.9e9
setplot previous
wrdata block_cascode_noise.txt onoise_spectrum
destroy all
alter cport_out1 = 1

* EVERY CODE: CORE CURRENT, OUT1 AND THE CURRENTS FOR 1 V ON THE GATE
alter @vport_g1[acmag] = 1
.include block_cascode_codes.inc
.endc
.end
