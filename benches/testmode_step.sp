* testmode_step: test_en raised at the final code plus one, comparator enabled
.include benches/fixtures/rig.sp

Vport1 port1 0 0
Rport1 port1 rf_in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/trim_search.inc

* CODE PLUS ONE, COMPARATOR ON
* One LSB of core current is taken from operating points at the found code and
* one above it.
if $trim_code > 30
  echo "testmode_step: code $trim_code has no code above it"
  quit 1
end
op
let core_found = i(v.xboard.vcore)
set core_found = "$&core_found"
let step_code = $trim_code + 1
set step_code = "$&step_code"
foreach bit 0 1 2 3 4
  let level = floor($step_code / 2^$bit) % 2 * $trim_supply
  alter @vcode$bit[dc] = $&level
end
alter @vcmp_en[dc] = $trim_supply
op
let lsb = abs(i(v.xboard.vcore) - $core_found)
set lsb = "$&lsb"
echo "testmode_step: code $step_code, one LSB is $lsb A of core current"

* TEST_EN RISES AT 300 NS
alter @vtest_en[pwl] = [ 0 0 300n 0 301n $trim_supply 1.5u $trim_supply ]
tran 0.5n 1.5u 0 0.5n
let core = i(v.xboard.vcore)
wrdata testmode_step.txt core v(cmp) v(xdut.vbn) v(xdut.va) v(xdut.vb) v(det) v(det_ref)
meas tran core_before avg core from=200n to=300n
meas tran core_after avg core from=1.3u to=1.5u
let shift = (core_after - core_before) / $lsb
echo "testmode_step: core current moves by $&shift LSB from before the step to 1.3 us"

* last time outside 0.1 LSB of the final current, 0 when it never leaves
let outside = abs(core - core_after) gt 0.1 * $lsb
let last_outside = vecmax(time * outside)
let settle = 1e9 * (last_outside - 300e-9)
if settle < 0
  let settle = 0
end
echo "core_settle_ns = $&settle"

* cmp edges later than 400 ns after the step ("gt", as in the step bench)
let high = v(cmp) gt $trim_supply / 2
let points = length(high)
let flips = abs(high[1,points-1] - high[0,points-2])
let late = time[1,points-1] gt 700e-9
let toggles = floor(mean(flips * late) * (points - 1) + 0.5)
echo "late_toggles = $&toggles"
.endc
.end
