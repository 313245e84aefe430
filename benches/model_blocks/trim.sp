* block_trim: trim DAC into the replica at the macro's vbn, va at every code
.include block_bias.inc
Vdd vdd 0 {bias_vdd}
Vbn vbn 0 {bias_vbn}
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0

Xdac vdd 0 vbn code0 code1 code2 code3 code4 ia_dac ib trim_dac
Vsense ia_dac ia 0
Xreplica 0 ia ib va vb trim_replica

.control
set num_threads=1
set numdgt=12
op
let trim_supply = v(vdd)
set trim_supply = "$&trim_supply"
foreach step_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $step_code
  set weight = 16
  foreach bit 4 3 2 1 0
    if rest >= $weight
      alter @vcode$bit[dc] = $trim_supply
      let rest = rest - $weight
    else
      alter @vcode$bit[dc] = 0
    end
    let half = $weight / 2
    set weight = "$&half"
  end
  op
  echo "model code = $step_code"
  let code_va = v(va)
  let code_ia = i(vsense)
  echo "code_va = $&code_va"
  echo "code_ia = $&code_ia"
  destroy all
end
.endc
.end
