* replica: current where the two replica diodes balance, va = vb
Vdd vdd 0 {vdd}

* EQUAL FORCE CURRENTS
* Ib copies the swept Ia through a unity current mirror, so one dc sweep moves both.
Ia vdd ia_sense dc 40u
Vsense ia_sense ia 0
Fb vdd ib Vsense 1

Xdut 0 ia ib va vb trim_replica

.control
set num_threads=1
dc Ia 40u 400u 1u
let delta = v(va) - v(vb)
meas dc balance when v(va)=v(vb)
meas dc delta143 find delta at=143u
let balance_ua = 1e6 * balance
let delta_mv = 1000 * delta143
echo "balance_ua = $&balance_ua"
echo "va_minus_vb_mv = $&delta_mv"
.endc
.end
