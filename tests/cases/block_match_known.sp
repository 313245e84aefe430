* block_match_known: the model's match capacitors, each port driven in turn as the model bench does
.param c01 = 1.3e-12
.param c12 = 0.62e-12
.param c23 = 8.3e-12
.param shunt_rf_in = 12e-15
.param shunt_res1 = 230e-15
.param shunt_res2 = 70e-15
.param shunt_g1 = 410e-15

C01 rf_in res1 {c01}
C12 res1 res2 {c12}
C23 res2 g1 {c23}
Crf rf_in 0 {shunt_rf_in}
Cres1 res1 0 {shunt_res1}
Cres2 res2 0 {shunt_res2}
Cg1 g1 0 {shunt_g1}

Vport1 rf_in 0 dc 0 ac 0
Vport2 res1 0 dc 0 ac 0
Vport3 res2 0 dc 0 ac 0
Vport4 g1 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach port 1 2 3 4
  alter @vport{$port}[acmag] = 1
  ac lin 19 2.0e9 2.9e9
  wrdata block_match_y{$port}.txt i(vport1) i(vport2) i(vport3) i(vport4)
  alter @vport{$port}[acmag] = 0
  destroy all
end
.endc
.end
