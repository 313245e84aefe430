.subckt lna_core rf_in res1 res2 src mix vdd vss_rf vss ibias en test_en code0 code1 code2 code3 code4 cmp_en cmp det det_in det_ref
* SIGNAL PATH
Xmatch rf_in res1 res2 g1 vss_rf lna_match
Xcascode g1 src out1 va vcas vdd vss_rf lna_cascode
Xstage2 out1 mix vbp vdd vss vss_rf sleep lna_stage2

* BIAS AND TRIM
Xbias vdd vss ibias en test_en vbn vbn_cmp vcas vbp sleep det_en bias
Xdac vdd vss vbn code0 code1 code2 code3 code4 ia ib trim_dac
Xreplica vss ia ib va vb trim_replica
Xcomparator vdd vss vbn_cmp va vb cmp_en cmp comparator

* TEST MODE
* The detector returns on vss_rf: stage 2's signal current bounces vss by about as much as the pad swings.
Xdetector rf_in mix va vbn det_en det det_in det_ref vdd vss_rf detector
.ends lna_core
