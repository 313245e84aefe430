* detector_room: room of det, det_in and det_ref to either rail, test_en high, source off
.include benches/fixtures/rig.sp

Vport1 port1 0 0
Rport1 port1 rf_in 50

.control
set num_threads=1
.include benches/trim_search.inc
alter @vtest_en[dc] = $trim_supply
op

let low = min(v(det), min(v(det_in), v(det_ref)))
let high = max(v(det), max(v(det_in), v(det_ref)))
let room = 1000 * min(low, $trim_supply - high)
let room_top = 1000 * ($trim_supply - high)
echo "detector_room: det $&v(det) V, det_in $&v(det_in) V, det_ref $&v(det_ref) V at $trim_supply V"
echo "room_mv = $&room"
echo "room_top_mv = $&room_top"
.endc
.end
