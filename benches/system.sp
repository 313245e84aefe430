* system: whole macro with the trim controller in d_cosim, from a supply ramp, then -30 dBm at 2.45 GHz
.include benches/fixtures/coils.inc
.include benches/fixtures/board.sp
.include benches/fixtures/mixer.sp
.include circuit/lna_core.sp
.include circuit/lna_top.sp
.include circuit/sar_trim_cosim.sp

* SUPPLY AND BIAS RAMP, NO OPERATING POINT
Vsupply vdd_board 0 pwl(0 0 1u {vdd})
Xboard rf_in res1 res2 src vdd vss vss_rf vdd_board board
Xdut rf_in res1 res2 src mix vdd vss_rf vss ibias trim_clk rst_n trim_start en test_en
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done det det_in det_ref lna_top
Ibias vdd_board ibias pwl(0 0 1u 20u)
Rbias vdd_board ibias 1meg
Xmixer mix if_bias mixer
Vif_bias if_bias 0 0.5
Ven en 0 {vdd}
Vtest_en test_en 0 0

* TESTER: 10 MHZ CLOCK AFTER THE RAMP, RESET RELEASED AT 1.2 US, START AT 1.3 US, TWO -30 DBM BURSTS
Rclk clk_drive trim_clk 50
Vclk clk_drive 0 pulse(0 {vdd} 1.05u 1n 1n 49n 100n)
Rrst rst_drive rst_n 50
Vrst rst_drive 0 pwl(0 0 1.2u 0 1.201u {vdd})
Rstart start_drive trim_start 50
Vstart start_drive 0 pwl(0 0 1.3u 0 1.301u {vdd} 1.6u {vdd} 1.601u 0)
* The search ends near 6.35 us. Each burst starts 100 ns ahead of its gain window, once M1's gate
* has settled from the last code change; the CW stays off between them because a 2.45 GHz tone
* holds the time step near 20 ps.
Bport1 port1 0 V = pwl(time, 0, 0, 7.9e-6, 0, 7.901e-6, 0.02, 8.05e-6, 0.02, 8.051e-6, 0, 8.25e-6, 0, 8.251e-6, 0.02, 1, 0.02) * sin(1.5393804e10 * time)
Rport1 port1 rf_in 50

* SPARSE 1.3 here, not the configuration's KLU: with the controller in d_cosim a
* KLU run at tt went past 17 minutes, where SPARSE took about 10 (tt, 7.45 us)
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 20p 8.4u 0 1n uic
wrdata system.txt v(rf_in) v(mix) v(trim_done) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(xdut.cmp) v(xdut.cmp_en) v(vdd) v(xdut.xcore.vbp) v(xdut.xcore.vcas) v(xdut.xcore.va)
.endc
