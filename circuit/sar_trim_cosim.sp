.subckt sar_trim_cosim vdd vss trim_clk rst_n trim_start cmp en code0 code1 code2 code3 code4 trim_done cmp_en

* INPUT BUFFERS
* Every input passes a transistor inverter pair before its bridge, so the pin
* loads its driver with real gates and the bridge reads a regenerated edge.
xclk_np clk_n trim_clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1    ; p/n 2.4 puts the trip point near vdd/2
xclk_nn clk_n trim_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; minimum width
xclk_bp clk_b clk_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclk_bn clk_b clk_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

xrst_np rst_n_n rst_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xrst_nn rst_n_n rst_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrst_bp rst_n_b rst_n_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xrst_bn rst_n_b rst_n_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

xstart_np start_n trim_start vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xstart_nn start_n trim_start vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xstart_bp start_b start_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xstart_bn start_b start_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

xcmp_np cmp_n cmp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcmp_nn cmp_n cmp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcmp_bp cmp_b cmp_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcmp_bn cmp_b cmp_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xen_in_np en_in_n en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xen_in_nn en_in_n en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xen_in_bp en_in_b en_in_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xen_in_bn en_in_b en_in_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* CONTROLLER
* Thresholds sit at half of a 1.8 V supply. The d_cosim delay stands for the
* clock-to-output time of a flop, and the bridge edges are kept short because
* the output inverters below make the edges that the pins see.
ain [%vd(clk_b vss) %vd(rst_n_b vss) %vd(start_b vss) %vd(cmp_b vss) %vd(en_in_b vss)] [clk_d rst_n_d start_d cmp_d en_in_d] sar_trim_in
.model sar_trim_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

artl [clk_d rst_n_d start_d cmp_d en_in_d] [code4_d code3_d code2_d code1_d code0_d done_d en_d] sar_trim_rtl
.model sar_trim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_trim.vvp"] delay=300p

aout [code4_d code3_d code2_d code1_d code0_d done_d en_d] [%vd(code4_a vss) %vd(code3_a vss) %vd(code2_a vss) %vd(code1_a vss) %vd(code0_a vss) %vd(done_a vss) %vd(en_a vss)] sar_trim_out
.model sar_trim_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

* OUTPUT DRIVERS
* A small inverter takes the bridge, and a larger one drives the pin.
xcode0_np code0_n code0_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1    ; light load, trip near vdd/2
xcode0_nn code0_n code0_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; minimum width
xcode0_dp code0 code0_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.70 as=0.70 pd=5.38 ps=5.38 nf=1  ; edges under 1 ns into 100 fF of DAC switches and wire
xcode0_dn code0 code0_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      ; same strength as the pfet

xcode1_np code1_n code1_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcode1_nn code1_n code1_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcode1_dp code1 code1_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.70 as=0.70 pd=5.38 ps=5.38 nf=1
xcode1_dn code1 code1_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

xcode2_np code2_n code2_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcode2_nn code2_n code2_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcode2_dp code2 code2_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.70 as=0.70 pd=5.38 ps=5.38 nf=1
xcode2_dn code2 code2_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

xcode3_np code3_n code3_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcode3_nn code3_n code3_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcode3_dp code3 code3_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.70 as=0.70 pd=5.38 ps=5.38 nf=1
xcode3_dn code3 code3_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

xcode4_np code4_n code4_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcode4_nn code4_n code4_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xcode4_dp code4 code4_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.70 as=0.70 pd=5.38 ps=5.38 nf=1
xcode4_dn code4 code4_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

xdone_np done_n done_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xdone_nn done_n done_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xdone_dp trim_done done_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.70 as=0.70 pd=5.38 ps=5.38 nf=1
xdone_dn trim_done done_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

xen_np en_n en_a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xen_nn en_n en_a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xen_dp cmp_en en_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.4 ad=0.70 as=0.70 pd=5.38 ps=5.38 nf=1
xen_dn cmp_en en_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* WIRE ESTIMATES
cw_clk trim_clk vss 5f
cw_rst rst_n vss 5f
cw_start trim_start vss 5f
cw_cmp cmp vss 5f
cw_en_in en vss 5f
cw_code0 code0 vss 5f
cw_code1 code1 vss 5f
cw_code2 code2 vss 5f
cw_code3 code3 vss 5f
cw_code4 code4 vss 5f
cw_done trim_done vss 5f
cw_en cmp_en vss 5f

.ends sar_trim_cosim
