* system_search: operating-point trim search of the macro at the same corner
.include benches/fixtures/rig.sp

Vport1 port1 0 0
Rport1 port1 rf_in 50

.control
set num_threads=1
.include benches/trim_search.inc
.endc
