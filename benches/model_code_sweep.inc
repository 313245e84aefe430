* GAIN AND SUPPLY CURRENT OF THE MODEL AT EVERY CODE
* Control-block lines. The deck has the model lna_blocks between rf_in and mix, its
* vdd pin fed by vsupply alone, and an ac source at the pad.
* keepopinfo keeps each ac run's operating point as a plot of its own.
option keepopinfo
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  altermod lna_blocks code = $code
  echo "model code = $code"
  ac lin 3 2.44e9 2.46e9
  let code_gain_db = db(v(mix)[1] / v(rf_in)[1])
  print code_gain_db
  setplot previous
  let code_core_a = -i(vsupply)
  print code_core_a
end
