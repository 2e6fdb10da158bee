* distance of each ladder node pair's common mode from vcm, after every op
let node_cm_v1_mv = abs((v(xdut.v1p) + v(xdut.v1n)) / 2 - v(vcm)) * 1000
let node_cm_vl_mv = abs((v(xdut.vlp) + v(xdut.vln)) / 2 - v(vcm)) * 1000
let node_cm_v3_mv = abs((v(xdut.v3p) + v(xdut.v3n)) / 2 - v(vcm)) * 1000
print node_cm_v1_mv node_cm_vl_mv node_cm_v3_mv
