gm/ID sweep of sg13_lv_pmos at ff_hot
.lib cornerMOSlv.lib mos_ff
.temp 125
XM1 d g 0 0 sg13_lv_pmos w=1u l=1u
XM2 d g 0 0 sg13_lv_pmos w=1u l=2u
XM3 d g 0 0 sg13_lv_pmos w=1u l=5u
XM4 d g 0 0 sg13_lv_pmos w=1u l=8u
XM5 d g 0 0 sg13_lv_pmos w=1u l=10u
XM6 d g 0 0 sg13_lv_pmos w=1u l=20u
Vd d 0 -0.54
Vg g 0 0
.control
save @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[vdss] @n.xm1.nsg13_lv_pmos[ige] @n.xm2.nsg13_lv_pmos[ids] @n.xm2.nsg13_lv_pmos[gds] @n.xm2.nsg13_lv_pmos[vdss] @n.xm2.nsg13_lv_pmos[ige] @n.xm3.nsg13_lv_pmos[ids] @n.xm3.nsg13_lv_pmos[gds] @n.xm3.nsg13_lv_pmos[vdss] @n.xm3.nsg13_lv_pmos[ige] @n.xm4.nsg13_lv_pmos[ids] @n.xm4.nsg13_lv_pmos[gds] @n.xm4.nsg13_lv_pmos[vdss] @n.xm4.nsg13_lv_pmos[ige] @n.xm5.nsg13_lv_pmos[ids] @n.xm5.nsg13_lv_pmos[gds] @n.xm5.nsg13_lv_pmos[vdss] @n.xm5.nsg13_lv_pmos[ige] @n.xm6.nsg13_lv_pmos[ids] @n.xm6.nsg13_lv_pmos[gds] @n.xm6.nsg13_lv_pmos[vdss] @n.xm6.nsg13_lv_pmos[ige]
dc Vg 0 -1.08 -0.005
set wr_singlescale
set wr_vecnames
wrdata sweep.txt @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[vdss] @n.xm1.nsg13_lv_pmos[ige] @n.xm2.nsg13_lv_pmos[ids] @n.xm2.nsg13_lv_pmos[gds] @n.xm2.nsg13_lv_pmos[vdss] @n.xm2.nsg13_lv_pmos[ige] @n.xm3.nsg13_lv_pmos[ids] @n.xm3.nsg13_lv_pmos[gds] @n.xm3.nsg13_lv_pmos[vdss] @n.xm3.nsg13_lv_pmos[ige] @n.xm4.nsg13_lv_pmos[ids] @n.xm4.nsg13_lv_pmos[gds] @n.xm4.nsg13_lv_pmos[vdss] @n.xm4.nsg13_lv_pmos[ige] @n.xm5.nsg13_lv_pmos[ids] @n.xm5.nsg13_lv_pmos[gds] @n.xm5.nsg13_lv_pmos[vdss] @n.xm5.nsg13_lv_pmos[ige] @n.xm6.nsg13_lv_pmos[ids] @n.xm6.nsg13_lv_pmos[gds] @n.xm6.nsg13_lv_pmos[vdss] @n.xm6.nsg13_lv_pmos[ige]
.endc
.end
