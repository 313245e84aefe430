* dac: trim DAC transfer over the code, outputs held at 0.9 V, vbn from a diode of four bias units

Vdd vdd 0 {vdd}
Vss vss 0 0

* VBN: 20 UA INTO FOUR DIODE UNITS, AS IN THE BIAS BLOCK
Iref vdd vbn 20u
XD1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XD2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XD3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XD4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vc4 code4 0 0

Vla ia 0 0.9
Vlb ib 0 0.9

Xdut vdd vss vbn code0 code1 code2 code3 code4 ia ib trim_dac

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set worst_ab = 0
set step_max = 0
set step_min = 1

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * code bits from the LSB up
  set rest = $code
  foreach bit 0 1 2 3 4
    let half = floor($rest / 2)
    let level = $supply * ($rest - 2 * half)
    alter @vc$bit[dc] = $&level
    set rest = "$&half"
  end
  op
  let ia_now = abs(i(vla))
  let ib_now = abs(i(vlb))
  let ab = 100 * abs(ia_now / ib_now - 1)
  if ab > $worst_ab
    set worst_ab = "$&ab"
  end
  if $code > 0
    let step = ia_now - $ia_last
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  if $code eq 0
    set i_low = "$&ia_now"
  end
  if $code eq 16
    set i_mid = "$&ia_now"
  end
  if $code eq 31
    set i_high = "$&ia_now"
  end
  set ia_last = "$&ia_now"
end

* DNL FROM THE LARGEST AND SMALLEST STEP AGAINST THE AVERAGE
let average = ($i_high - $i_low) / 31
let dnl = abs($step_max / average - 1)
let dnl_low = abs($step_min / average - 1)
if dnl_low > dnl
  let dnl = dnl_low
end
let span_low = $i_low / $i_mid
let span_high = $i_high / $i_mid
let i16 = 1e6 * $i_mid
echo "dnl_max_lsb = $&dnl"
echo "span_low = $&span_low"
echo "span_high = $&span_high"
echo "i16_ua = $&i16"
echo "ab_error_pct = $worst_ab"
.endc
.end
