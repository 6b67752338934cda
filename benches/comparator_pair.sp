comparator pair input offset
VDD vdd 0 {vdd}
ITAIL vdd s 40n
VD1 d1 0 0.3
VD2 d2 0 0.3
VG1 g1 0 0.45
VG2 g2 0 0.45
XDUT d1 d2 s g1 g2 vdd comparator_pair

.control
set num_threads=1
save i(vd1) i(vd2) v(g2) v(s)

* sweep G2 across G1 and find equal drain currents
dc VG2 0.40 0.50 0.05m
let unbalance = i(vd1) - i(vd2)
meas dc g2_balance find v(g2) when unbalance=0
let offset_mv = (g2_balance - 0.45) * 1000
print offset_mv
.endc
.end
