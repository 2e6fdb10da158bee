gm/ID sweep of sg13_lv_nmos at tt
.lib cornerMOSlv.lib mos_tt
.temp 27
XM1 d g 0 0 sg13_lv_nmos w=1u l=1u
XM2 d g 0 0 sg13_lv_nmos w=1u l=2u
XM3 d g 0 0 sg13_lv_nmos w=1u l=5u
XM4 d g 0 0 sg13_lv_nmos w=1u l=8u
XM5 d g 0 0 sg13_lv_nmos w=1u l=10u
XM6 d g 0 0 sg13_lv_nmos w=1u l=20u
Vd d 0 0.6
Vg g 0 0
.control
save @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[ige] @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[vdss] @n.xm2.nsg13_lv_nmos[ige] @n.xm3.nsg13_lv_nmos[ids] @n.xm3.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[vdss] @n.xm3.nsg13_lv_nmos[ige] @n.xm4.nsg13_lv_nmos[ids] @n.xm4.nsg13_lv_nmos[gds] @n.xm4.nsg13_lv_nmos[vdss] @n.xm4.nsg13_lv_nmos[ige] @n.xm5.nsg13_lv_nmos[ids] @n.xm5.nsg13_lv_nmos[gds] @n.xm5.nsg13_lv_nmos[vdss] @n.xm5.nsg13_lv_nmos[ige] @n.xm6.nsg13_lv_nmos[ids] @n.xm6.nsg13_lv_nmos[gds] @n.xm6.nsg13_lv_nmos[vdss] @n.xm6.nsg13_lv_nmos[ige]
dc Vg 0 1.2 0.005
set wr_singlescale
set wr_vecnames
wrdata sweep.txt @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[vdss] @n.xm1.nsg13_lv_nmos[ige] @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[vdss] @n.xm2.nsg13_lv_nmos[ige] @n.xm3.nsg13_lv_nmos[ids] @n.xm3.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[vdss] @n.xm3.nsg13_lv_nmos[ige] @n.xm4.nsg13_lv_nmos[ids] @n.xm4.nsg13_lv_nmos[gds] @n.xm4.nsg13_lv_nmos[vdss] @n.xm4.nsg13_lv_nmos[ige] @n.xm5.nsg13_lv_nmos[ids] @n.xm5.nsg13_lv_nmos[gds] @n.xm5.nsg13_lv_nmos[vdss] @n.xm5.nsg13_lv_nmos[ige] @n.xm6.nsg13_lv_nmos[ids] @n.xm6.nsg13_lv_nmos[gds] @n.xm6.nsg13_lv_nmos[vdss] @n.xm6.nsg13_lv_nmos[ige]
.endc
.end
