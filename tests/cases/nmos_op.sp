* operating point of one sg13_lv_nmos
.lib cornerMOSlv.lib mos_tt
XM1 d g 0 0 sg13_lv_nmos w=1u l=1u
Vd d 0 0.6
Vg g 0 0.5
.control
op
let drain_current = -i(Vd)
print drain_current
.endc
.end
