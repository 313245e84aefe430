.subckt lna_top rf_in res1 res2 src mix vdd vss_rf vss ibias trim_clk rst_n trim_start en test_en
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done det det_in det_ref
Xcore rf_in res1 res2 src mix vdd vss_rf vss ibias en test_en trim_code0 trim_code1 trim_code2 trim_code3 trim_code4
+ cmp_en cmp det det_in det_ref lna_core
Xcontroller vdd vss trim_clk rst_n trim_start cmp en trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done
+ cmp_en sar_trim_cosim
.ends lna_top
