* block_match: admittances of lna_match alone, each port driven in turn
Xblock rf_in res1 res2 g1 0 lna_match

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
