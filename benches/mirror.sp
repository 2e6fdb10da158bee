mirror: output over input current of the cascode_mirror at 100 nA, over 0.3 to 0.9 V out

Xdut iin iout vcas vss cascode_mirror

Vdd vdd 0 dc {vdd}
Iin vdd iin dc 100n
Vss vss 0 dc 0
Vout iout 0 dc 0.6

* vcas follows the mirror gate 30 mV up, rather than sitting at a fixed value, because
* only a tracking bias keeps the mirror devices near 0.2 V of drain voltage at every corner
Ecas gate_copy 0 iin 0 1
Vcas vcas gate_copy dc 30m

.control
dc vout 0.3 0.9 0.01
let error_pct = (-i(vout) / 100n - 1) * 100

* largest and smallest over the sweep, so that signoff judges both signs
let mirror_error_pct = vecmax(error_pct)
print mirror_error_pct
let mirror_error_pct = vecmin(error_pct)
print mirror_error_pct
.endc
.end
