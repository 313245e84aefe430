* record_iip3_transistor: two tones 20 MHz apart on the macro into the mixer's impedance, after the trim search
.include benches/fixtures/rig.sp

* TWO TONES IN SERIES BEHIND 50 OHM
* Amplitudes are set by record_iip3_transistor.inc before each run.
Vtone_low port1 tone_mid dc 0 sin(0 1m 2.44g)
Vtone_high tone_mid 0 dc 0 sin(0 1m 2.46g)
Rport1 port1 rf_in 50

* LINEAR LOAD OF THE MIXER'S IMPEDANCE AT 2.45 GHZ, IN PLACE OF THE SWITCH PAIR
* The switch pair makes third-order products of its own as large as the macro's
* at -40 dBm a tone; record_iip3_transistor.inc swaps it for this load after the search.
Rlinear_link mix linear_top 1e12
Rlinear linear_top linear_mid 100
Clinear linear_mid 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
.include benches/trim_search.inc
.include record_iip3_transistor.inc
.endc
.end
