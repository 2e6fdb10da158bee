pair: input offset of the diff_pair at 200 nA tail with equal ideal loads

Xdut d1 d2 g1 g2 s vss diff_pair

Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Itail s vss dc 200n

* 100 nA in each 2 Mohm load drops 0.2 V
R1 vdd d1 2meg
R2 vdd d2 2meg

* g1 is servoed from the output, so the operating point itself nulls v(d1) - v(d2).
* More current in device a pulls d1 down, so g1 rises when d1 sits above d2.
* The gain of 1e4 is clamped at 0.3 V because an unclamped source lets gmin stepping
* settle at a false point with g1 tens of kilovolts up.
Vcm g2 0 dc 0.55
Eloop g1 g2 table {v(d1, d2) * 1e4} = (-0.3, -0.3) (0.3, 0.3)

.control
op
let pair_offset_mv = (v(g1) - v(g2)) * 1000
print pair_offset_mv
.endc
.end
