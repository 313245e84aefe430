* model_osdi: the compiled model alone between a 50 ohm port and a resistive load
.param code = 20
.param deep_code = 28
.param gm_exponent = 0.6
.param vlim = 0.25
.param noise_voltage = 0.4e-9
.param noise_current = 5e-12
.param load = 150
.param supply = 1.8
.csparam deep_code = {deep_code}

Vport1 port1 0 dc 0 ac 1
Rport1 port1 rf_in 50 noisy=0
Nlna rf_in mix vdd 0 lna_test
Rload mix 0 {load} noisy=0
Vsupply vdd 0 {supply}

.model lna_test lna cin=160f c01=1.3p l1=2.7n c1=0.41p r1=1247 c12=0.57p l2=2.575n c2=0.76p r2=730
+ c23=8.32p rb=20k cgs=0.73p ls=0.9n gm=67m code={code} base_units=8 core_current=4.2m
+ current_exponent=0.9 gm_exponent={gm_exponent} rl=170 cl=0.63p cascode_knee=0.95 m1_knee=0.85
+ knee_width=0.05 pass_voltage=0.1 pass_exponent=1.2 sag_voltage=0.8
+ g2=26m vlim={vlim} rout=59 cout=0.22p co=10.19p
+ noise_voltage={noise_voltage} noise_current={noise_current}
+ cg=0.3p lrf=0.5n csrc=0.15p cgd=15f alpha=0.93 gin2=1m cmix=0.5p noise_drain=30p
+ ggs=1.5m gmb=15m gm_delay=9p out1_delay=20p alpha_exponent=1.3 cdd=10p rdd=8 ldd=0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
pre_osdi lna.osdi
ac lin 19 2.0e9 2.9e9
wrdata model_osdi_ac.txt v(rf_in) v(mix)
noise v(mix) vport1 lin 19 2.0e9 2.9e9
setplot previous
wrdata model_osdi_noise.txt inoise_spectrum onoise_spectrum
op
let supply_a = -i(vsupply)
wrdata model_osdi_supply.txt supply_a

* DEEPER UNDER BOTH KNEES
altermod lna_test code = $&deep_code
ac lin 19 2.0e9 2.9e9
wrdata model_osdi_deep_ac.txt v(rf_in) v(mix)
op
let supply_a = -i(vsupply)
wrdata model_osdi_deep_supply.txt supply_a
.endc
.end
