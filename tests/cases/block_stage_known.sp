* block_stage_known: a degenerated transconductor with the model's elements, ports as in the cascode run
.param cgs = 0.6e-12
.param cg = 0.2e-12
.param csrc = 0.05e-12
.param cgd = 0.02e-12
.param gm = 0.064
.param alpha = 0.9
.param rl = 170
.param cl = 0.3e-12
.param rb = 20e3
.param ggs = 1.6e-3
.param gmb = 0.015

Rb g1 0 {rb}
Cg g1 0 {cg}
Cgs g1 src {cgs}
Rgs g1 src {1/ggs}
Csrc src 0 {csrc}
Cgd g1 out1 {cgd}
* M1's current from src to out1, of which alpha reaches out1, with the body on ground
Gm1 0 src g1 src {gm}
Gmb1 0 src 0 src {gmb}
Gpass out1 0 g1 src {alpha*gm}
Gpassb out1 0 0 src {alpha*gmb}
Rl out1 0 {rl}
Cl out1 0 {cl}

Cport_g1 g1 port_g1 1
Vport_g1 port_g1 0 dc 0 ac 0
Cport_src src port_src 1
Vport_src port_src 0 dc 0 ac 0
Cport_out1 out1 port_out1 1
Vport_out1 port_out1 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach port g1 src out1
  alter @vport_{$port}[acmag] = 1
  ac lin 19 2.0e9 2.9e9
  wrdata block_cascode_y_{$port}.txt i(vport_g1) i(vport_src) i(vport_out1)
  alter @vport_{$port}[acmag] = 0
  destroy all
end
.endc
.end
