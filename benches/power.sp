* power: off current with en low, wake time to the settled gain and the mix DC step at each en edge
.include benches/fixtures/coils.inc
.include benches/fixtures/board.sp
.include benches/fixtures/mixer.sp
.include circuit/lna_core.sp

.param t_fall=1u t_rise=100u

Vsupply vdd_board 0 {vdd}
Xboard rf_in res1 res2 src vdd vss vss_rf vdd_board board
Xdut rf_in res1 res2 src mix vdd vss_rf vss ibias en test_en code0 code1 code2 code3 code4 cmp_en cmp det det_in det_ref lna_core

* ENABLE, 10 NS EDGES
Ven en 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall+10n} 0 {t_rise} 0 {t_rise+10n} {vdd})

* BENCH REFERENCE
* The chip's 20 uA reference with its 1 Mohm is off while en is low. The
* current follows en with a 20 ns linear edge that starts with en's, and the
* 1 Mohm leaves with it.
Iref vdd_board ref_meter pwl(0 20u {t_fall} 20u {t_fall+20n} 0 {t_rise} 0 {t_rise+20n} 20u)
Vref_on ref_on 0 pwl(0 1 {t_fall} 1 {t_fall+20n} 0 {t_rise} 0 {t_rise+20n} 1)
Sref vdd_board ref_open ref_on 0 reference_switch
.model reference_switch sw vt=0.5 ron=1 roff=1e15
Rref ref_open ref_meter 1meg
Vref_meter ref_meter ibias 0

* MIXER SWITCH PAIR, SOURCES ON MIX
Rmixer_link mix mixer_in 1m
Xmixer mixer_in if_bias mixer
Vif_bias if_bias 0 0.5

* TESTER PINS
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 {vdd}
Vtest_en test_en 0 0
Vcmp_en cmp_en 0 0
Cdet det 0 10p
Cdet_in det_in 0 10p
Cdet_ref det_ref 0 10p

* -30 DBM BURSTS AFTER EN RISES
* 4.5 ns of tone every 100 ns for 1.6 us, then every 400 ns to 3.2 us, so the
* gain is read through the wake without stepping the whole wake at the RF step.
* The envelope has a vertex every 0.1 ns on each flat top: with only the
* corners of a pulse as breakpoints, steps of a microsecond jumped whole bursts.
.include benches/fixtures/power_bursts.inc
Bport port1 0 v = 0.02 * v(burst) * sin(2 * pi * 2.45e9 * (time - {t_rise}))
Rport1 port1 rf_in 50

* The default trtol leaves about 8 points a period in the bursts and reads the
* gain 0.7 dB under the ac bench's at tt; 2 keeps it within 0.2 dB.
.options trtol=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
.include benches/trim_search.inc

save v(rf_in) v(mix) v(en) v(ibias) v(xdut.va) v(xdut.vbn) v(xdut.vbp) v(xdut.vcas) i(vsupply) i(vref_meter)
+ i(ven) i(vtest_en) i(vcmp_en) i(vcode0) i(vcode1) i(vcode2) i(vcode3) i(vcode4)
tran 20n 103.21u 0 100n

* OFF CURRENT
* Averaged over the last 10 us before en rises, and over the 10 us before
* that to show how far the core has discharged. The DAC's reference pfets
* turn off in subthreshold, so va and the current fall slowly for tens of
* microseconds; the same slow fall makes the wake longer than after a short off.
meas tran supply_on avg i(vsupply) from=0.5u to=1u
meas tran supply_off avg i(vsupply) from=90u to=100u
meas tran supply_early avg i(vsupply) from=80u to=90u
meas tran reference_on avg i(vref_meter) from=0.5u to=1u
meas tran reference_off avg i(vref_meter) from=90u to=100u
meas tran reference_early avg i(vref_meter) from=80u to=90u
meas tran ibias_off avg v(ibias) from=90u to=100u
foreach pin en test_en cmp_en code0 code1 code2 code3 code4
  meas tran pin_off avg i(v$pin) from=90u to=100u
  let pin_na = -1e9 * pin_off
  echo "pin_off_na_$pin = $&pin_na"
end
let supply_on_ma = -1000 * supply_on
let supply_off_ua = -1e6 * supply_off
let reference_off_ua = 1e6 * reference_off
let reference_on_ua = 1e6 * reference_on
let core_off_ua = supply_off_ua + reference_off_ua
let core_drift_ua = core_off_ua + 1e6 * (supply_early - reference_early)
let ibias_off_mv = 1000 * ibias_off
echo "supply_on_ma = $&supply_on_ma"
echo "reference_on_ua = $&reference_on_ua"
echo "supply_off_ua = $&supply_off_ua"
echo "reference_off_ua = $&reference_off_ua"
echo "ibias_off_mv = $&ibias_off_mv"
echo "core_off_ua = $&core_off_ua"
echo "core_off_drift_ua = $&core_drift_ua"

wrdata power.txt v(rf_in) v(mix) v(en) v(ibias) v(xdut.va) v(xdut.vbn) v(xdut.vbp) v(xdut.vcas) i(vsupply) i(vref_meter)
.endc
.end
