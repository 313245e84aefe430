* trim: first-stage current before and after the search
.include benches/fixtures/rig.sp

Vport1 port1 0 0
Rport1 port1 rf_in 50

.control
set num_threads=1
op
let untrimmed = 1000 * i(v.xboard.vcore)
set untrimmed_ma = "$&untrimmed"

.include benches/trim_search.inc
op
let trimmed = 1000 * i(v.xboard.vcore)
echo "core_untrimmed_ma = $untrimmed_ma"
echo "core_ma = $&trimmed"
let offset = 1000 * (v(xdut.va) - v(xdut.vb))
echo "va_minus_vb_mv = $&offset"
echo "vbp_v = $&v(xdut.vbp)"
let pfet_room = v(vdd_board) - v(xdut.vbp)
echo "vsg_m4_v = $&pfet_room"
.endc
.end
