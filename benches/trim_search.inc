* TRIM SEARCH, MSB FIRST
* Control-block lines. The deck drives the code pins from sources vcode0 to vcode4
* and has top-level nodes cmp and vdd_board. Sources are altered in place, with no
* reset, so a d_cosim instance in the same deck is never reloaded. The comparator
* is enabled for the search only, as the controller does.
op
let trim_supply = v(vdd_board)
set trim_supply = "$&trim_supply"
alter @vcmp_en[dc] = $trim_supply
foreach bit 0 1 2 3
  alter @vcode$bit[dc] = 0
end
set trim_code = 0
set trim_weight = 16

foreach bit 4 3 2 1 0
  alter @vcode$bit[dc] = $trim_supply
  * an op that fails leaves this plot current, so the stale cmp is overwritten first
  let cmp = -1
  op
  if v(cmp) < 0
    echo "trim search: no operating point at code$bit"
    quit 1
  end
  if v(cmp) > $trim_supply / 2
    let trim_sum = $trim_code + $trim_weight
    set trim_code = "$&trim_sum"
    echo "trim search: code$bit kept, cmp at $&v(cmp) V"
  else
    alter @vcode$bit[dc] = 0
    echo "trim search: code$bit cleared, cmp at $&v(cmp) V"
  end
  let trim_half = $trim_weight / 2
  set trim_weight = "$&trim_half"
end

alter @vcmp_en[dc] = 0
echo "code = $trim_code"
