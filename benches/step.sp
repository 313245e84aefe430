* step: code steps to the final code from one LSB either side, comparator enabled
.include benches/fixtures/rig.sp

Vport1 port1 0 0
Rport1 port1 rf_in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/trim_search.inc

* STEPS FROM BELOW AND ABOVE
* Each code pin gets a PWL from its value at the neighbouring code to its value
* at the final code, with 1 ns edges at 300 ns. The comparator stays enabled,
* as in the last step of a search.
alter @vcmp_en[dc] = $trim_supply
set settle_worst = 0
set core_settle_worst = 0
set tau_worst = 0
set toggles_total = 0

* vectors belong to the plot they were made in, so results carry over in variables
foreach side -1 1
  let start_code = $trim_code + $side
  set start_code = "$&start_code"
  if $start_code < 0 | $start_code > 31
    echo "step: code $trim_code has no neighbour at $side"
    quit 1
  end
  * written out bit by bit: ngspice does not expand a variable inside @name[pwl]
  let before = floor($start_code / 2^0) % 2 * $trim_supply
  let after = floor($trim_code / 2^0) % 2 * $trim_supply
  alter @vcode0[pwl] = [ 0 $&before 300n $&before 301n $&after 2.5u $&after ]
  let before = floor($start_code / 2^1) % 2 * $trim_supply
  let after = floor($trim_code / 2^1) % 2 * $trim_supply
  alter @vcode1[pwl] = [ 0 $&before 300n $&before 301n $&after 2.5u $&after ]
  let before = floor($start_code / 2^2) % 2 * $trim_supply
  let after = floor($trim_code / 2^2) % 2 * $trim_supply
  alter @vcode2[pwl] = [ 0 $&before 300n $&before 301n $&after 2.5u $&after ]
  let before = floor($start_code / 2^3) % 2 * $trim_supply
  let after = floor($trim_code / 2^3) % 2 * $trim_supply
  alter @vcode3[pwl] = [ 0 $&before 300n $&before 301n $&after 2.5u $&after ]
  let before = floor($start_code / 2^4) % 2 * $trim_supply
  let after = floor($trim_code / 2^4) % 2 * $trim_supply
  alter @vcode4[pwl] = [ 0 $&before 300n $&before 301n $&after 2.5u $&after ]

  tran 0.5n 2.5u 0 0.5n
  let offset = v(xdut.va) - v(xdut.vb)
  let core = v(vdd) - v(xdut.out1)
  set wave_file = step_from_{$start_code}.txt
  wrdata $wave_file offset core v(xdut.g1) v(cmp) v(xdut.vbn) v(xdut.vbp) v(xdut.vcas) v(xdut.ia)
  meas tran offset_before avg offset from=200n to=300n
  meas tran offset_after avg offset from=2.3u to=2.5u
  let band = 0.1 * abs(offset_after - offset_before)
  let error = abs(offset - offset_after) - band
  meas tran settled_at when error=0 cross=LAST
  let settle_ns = 1e9 * (settled_at - 300e-9)
  set settle_ns = "$&settle_ns"
  echo "step from $start_code: va - vb from $&offset_before to $&offset_after V, settled in $settle_ns ns"
  if $settle_ns > $settle_worst
    set settle_worst = "$settle_ns"
  end

  * CORE CURRENT AND M1'S GATE
  * The drop across R_L stands for M1's current. M1's gate follows va through
  * R_B into C23, the slowest node; its time constant is taken on the tail,
  * from half to a twentieth of the step.
  meas tran core_before avg core from=200n to=300n
  meas tran core_after avg core from=2.3u to=2.5u
  let core_band = 0.1 * abs(core_after - core_before)
  let core_error = abs(core - core_after) - core_band
  meas tran core_settled_at when core_error=0 cross=LAST
  let core_settle_ns = 1e9 * (core_settled_at - 300e-9)
  set core_settle_ns = "$&core_settle_ns"
  meas tran gate_before avg v(xdut.g1) from=200n to=300n
  meas tran gate_after avg v(xdut.g1) from=2.3u to=2.5u
  let gate_left = abs(v(xdut.g1) - gate_after) / abs(gate_after - gate_before)
  meas tran half_at when gate_left=0.5 cross=LAST
  meas tran twentieth_at when gate_left=0.05 cross=LAST
  let tau_ns = 1e9 * (twentieth_at - half_at) / ln(10)
  set tau_ns = "$&tau_ns"
  echo "step from $start_code: core current settled to 0.1 LSB in $core_settle_ns ns, M1 gate tau $tau_ns ns"
  if $core_settle_ns > $core_settle_worst
    set core_settle_worst = "$core_settle_ns"
  end
  if $tau_ns > $tau_worst
    set tau_worst = "$tau_ns"
  end

  * cmp edges later than 400 ns after the step ("gt", because ">" on a vector
  * returns its values rather than 0 and 1 in ngspice 45)
  let high = v(cmp) gt $trim_supply / 2
  let points = length(high)
  let flips = abs(high[1,points-1] - high[0,points-2])
  let late = time[1,points-1] gt 700e-9
  let toggles = floor(mean(flips * late) * (points - 1) + 0.5)
  let toggles_total = $toggles_total + toggles
  set toggles_total = "$&toggles_total"
  echo "step from $start_code: $&toggles cmp edges after 400 ns"
end

echo "settle_ns = $settle_worst"
echo "late_toggles = $toggles_total"
echo "core_settle_ns = $core_settle_worst"
echo "gate_tau_ns = $tau_worst"
.endc
.end
