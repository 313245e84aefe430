* two devices
.subckt cell a b vss
XR1 a mid vss sky130_fd_pr__res_generic_po w=4 l=8.3 ; 100 ohm, a=b in the comment
XC1 mid b sky130_fd_pr__cap_mim_m3_1 w=10
+ l=12 $ continued line
.ends cell
