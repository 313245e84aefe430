* record_iip3: two tones 1 MHz apart on the fitted model into the mixer
.include benches/fixtures/mixer.sp
.include lna_blocks.mod

* TWO TONES IN SERIES BEHIND 50 OHM
* Amplitudes are set by record_iip3.inc before each run.
Vtone_low port1 tone_mid dc 0 sin(0 1m 2.4495g)
Vtone_high tone_mid 0 dc 0 sin(0 1m 2.4505g)
Rport1 port1 rf_in 50

Nlna rf_in mix vdd 0 lna_blocks
Vsupply vdd 0 {vdd}

* MIXER SWITCH PAIR, SOURCES ON MIX, CURRENT SENSED
Vmixer_sense mix mixer_in 0
Xmixer mixer_in if_bias mixer
Vif_bias if_bias 0 0.5

* Tight tolerances keep the solver's own error under the IM3 products.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
.include record_iip3.inc
.endc
.end
