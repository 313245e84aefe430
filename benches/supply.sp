* supply: idle current from transients, normal and test mode
.include benches/fixtures/rig.sp

Vport1 port1 0 0
Rport1 port1 rf_in 50

.control
set num_threads=1
.include benches/trim_search.inc

tran 0.2n 60n
meas tran idd_normal avg i(vsupply) from=40n to=60n
let normal = -1000 * idd_normal
set normal_ma = "$&normal"

alter @vtest_en[dc] = $trim_supply
tran 0.2n 60n
meas tran idd_test avg i(vsupply) from=40n to=60n
let test_mode = -1000 * idd_test
set test_ma = "$&test_mode"

echo "idd_normal_ma = $normal_ma"
echo "idd_test_ma = $test_ma"
if test_mode > $normal_ma
  echo "idd_ma = $test_ma"
else
  echo "idd_ma = $normal_ma"
end
.endc
.end
