* model_codes: gain at 2.45 GHz and core current at every trim code
.include benches/fixtures/rig.sp

Vport1 port1 0 dc 0 ac 1
Rport1 port1 rf_in 50

* The sign-off's KLU runs this sweep in half the time of SPARSE 1.3, which the
* noise run of model_transistor needs. keepopinfo keeps each ac run's operating
* point as a plot of its own, so no separate op is needed for the current.
* model_trim.inc gives the code that model_transistor's trim search found and
* the supply (trim_code, trim_supply), so the search is not run twice.
.control
set num_threads=1
set numdgt=12
option keepopinfo
.include model_trim.inc

* EVERY CODE, THEN THE TRIMMED CODE AGAIN
* The core current is that of the trim bench (M1's source, through Ls).
foreach step_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 $trim_code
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
  echo "model code = $step_code"
  ac lin 3 2.44e9 2.46e9
  let code_gain_db = db(v(mix)[1] / v(rf_in)[1])
  print code_gain_db
  setplot previous
  let code_core_a = i(v.xboard.vcore)
  print code_core_a
end
.endc
.end
