* record_iip3_transistor: two tones 20 MHz apart on the macro into the mixer, after the trim search
.include benches/fixtures/rig.sp

* TWO TONES IN SERIES BEHIND 50 OHM
* Amplitudes are set by record_iip3_transistor.inc before each run.
Vtone_low port1 tone_mid dc 0 sin(0 1m 2.44g)
Vtone_high tone_mid 0 dc 0 sin(0 1m 2.46g)
Rport1 port1 rf_in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
.include benches/trim_search.inc
.include record_iip3_transistor.inc
.endc
.end
