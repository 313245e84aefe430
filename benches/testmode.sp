* testmode: gain read from the DC pins against the transient gain, -30 dBm CW
.include benches/fixtures/rig.sp

* PORT 1, SOURCE OFF UNTIL 30 NS, THEN -30 DBM AVAILABLE
Bport1 port1 0 V = pwl(time, 0, 0, 30e-9, 0, 31e-9, 0.02, 1, 0.02) * sin(1.5393804e10 * time)
Rport1 port1 rf_in 50

* the followers move by tenths of a millivolt ahead of the amplifiers
.options reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
.include benches/trim_search.inc
alter @vtest_en[dc] = $trim_supply

* DETECTOR NOISE, SOURCE OFF
* ngspice's .noise needs SPARSE 1.3, so the solver is switched for the two runs
* and back to the configuration's KLU for the transient. vtest_en is only the
* noise input's name.
alter @vtest_en[acmag] = 1
option sparse
noise v(det,det_ref) vtest_en dec 10 0.01 1e8
setplot previous
wrdata noise_det.txt onoise_spectrum
noise v(det_in,det_ref) vtest_en dec 10 0.01 1e8
setplot previous
wrdata noise_det_in.txt onoise_spectrum
alter @vtest_en[acmag] = 0
option klu

tran 2p 0.52u 0 20p
wrdata testmode.txt v(rf_in) v(mix) v(det) v(det_in) v(det_ref) v(xdut.xdetector.mix_f) v(xdut.xdetector.in_f) v(xmixer.if_p)
.endc
.end
