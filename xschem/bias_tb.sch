v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell testbench: five tail diodes and one follower source on the cell's outputs} -760 -540 0 0 0.6 0.6 {}
C {devices/vsource.sym} -700 -400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -700 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -370 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -580 -400 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -580 -430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -370 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} -460 -400 0 0 {name=Vcm value=0.7 savecurrent=false}
C {devices/lab_pin.sym} -460 -430 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -460 -370 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} -340 -400 0 0 {name=Vtune value=0.6 savecurrent=false}
C {devices/lab_pin.sym} -340 -430 0 0 {name=l7 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -340 -370 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} -220 -400 0 0 {name=Vsupply value=0 savecurrent=false}
C {devices/lab_pin.sym} -220 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l10 sig_type=std_logic lab=vddb}
C {devices/isource.sym} -100 -400 0 0 {name=Ibias value="\{ibias_a\}"}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 20 -400 0 0 {name=Vhold value=0.55 savecurrent=false}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l13 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l14 sig_type=std_logic lab=0}
T {stand-in for an OTA's follower current source, drain held at 0.55 V} 180 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Mfollower
l=5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l18 sig_type=std_logic lab=held}
C {ota_bias.sym} -400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -540 -60 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -540 0 0 0 {name=l20 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -540 60 0 0 {name=l21 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -260 -100 0 1 {name=l22 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} -260 -80 0 1 {name=l23 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} -260 -60 0 1 {name=l24 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} -260 -40 0 1 {name=l25 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} -260 -20 0 1 {name=l26 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} -260 20 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -260 60 0 1 {name=l28 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -260 100 0 1 {name=l29 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -400 -140 0 0 {name=l30 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} -400 140 0 0 {name=l31 sig_type=std_logic lab=vss}
T {stand-ins for each OTA's tail diode, four 2/5 um units} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=Mload1_1
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l32 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l33 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -60 0 0 {name=Mload1_2
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -90 0 1 {name=l36 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l37 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -60 0 0 {name=Mload1_3
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l40 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} 440 -60 0 0 {name=l41 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=Mload1_4
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l44 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l45 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=Mload2_1
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 10 0 1 {name=l48 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} 160 40 0 0 {name=l49 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} 200 40 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 70 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 40 0 0 {name=Mload2_2
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 10 0 1 {name=l52 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} 300 40 0 0 {name=l53 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} 340 40 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 70 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 40 0 0 {name=Mload2_3
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 10 0 1 {name=l56 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} 440 40 0 0 {name=l57 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} 480 40 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 70 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=Mload2_4
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 10 0 1 {name=l60 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} 580 40 0 0 {name=l61 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} 620 40 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 70 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 140 0 0 {name=Mload3_1
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 110 0 1 {name=l64 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 160 140 0 0 {name=l65 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 200 140 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 170 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 140 0 0 {name=Mload3_2
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 110 0 1 {name=l68 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 300 140 0 0 {name=l69 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 340 140 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 140 0 0 {name=Mload3_3
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 110 0 1 {name=l72 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 440 140 0 0 {name=l73 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 480 140 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 170 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=Mload3_4
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 110 0 1 {name=l76 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 580 140 0 0 {name=l77 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 620 140 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 170 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 240 0 0 {name=Mload4_1
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 210 0 1 {name=l80 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 160 240 0 0 {name=l81 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 200 240 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 270 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=Mload4_2
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 210 0 1 {name=l84 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 300 240 0 0 {name=l85 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 340 240 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 270 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 240 0 0 {name=Mload4_3
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 210 0 1 {name=l88 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 440 240 0 0 {name=l89 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 480 240 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 270 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=Mload4_4
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 210 0 1 {name=l92 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 580 240 0 0 {name=l93 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 620 240 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 270 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 340 0 0 {name=Mload5_1
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 310 0 1 {name=l96 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 160 340 0 0 {name=l97 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 200 340 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 370 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 340 0 0 {name=Mload5_2
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 310 0 1 {name=l100 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 300 340 0 0 {name=l101 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 340 340 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 370 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=Mload5_3
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 310 0 1 {name=l104 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 440 340 0 0 {name=l105 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 480 340 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 370 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=Mload5_4
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 310 0 1 {name=l108 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 580 340 0 0 {name=l109 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 620 340 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 370 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -760 300 0 0 {name=control only_toplevel=false value=".param ibias_a=100n
.csparam ibias_a=\{ibias_a\}
.control
* mirrored currents at vtune = 0.6 V
op
let tuning_na = @n.xdut.xmtune.nsg13_lv_nmos[ids] * 1e9
let follower_na = i(vhold) * 1e9
let error_follower_pct = (follower_na / (2 * ibias_a * 1e9) - 1) * 100
print tuning_na follower_na error_follower_pct
let itail1_na = (@n.xmload1_1.nsg13_lv_nmos[ids] + @n.xmload1_2.nsg13_lv_nmos[ids] + @n.xmload1_3.nsg13_lv_nmos[ids] + @n.xmload1_4.nsg13_lv_nmos[ids]) * 1e9
let error_itail1_pct = (itail1_na / tuning_na - 1) * 100
print itail1_na error_itail1_pct
let itail2_na = (@n.xmload2_1.nsg13_lv_nmos[ids] + @n.xmload2_2.nsg13_lv_nmos[ids] + @n.xmload2_3.nsg13_lv_nmos[ids] + @n.xmload2_4.nsg13_lv_nmos[ids]) * 1e9
let error_itail2_pct = (itail2_na / tuning_na - 1) * 100
print itail2_na error_itail2_pct
let itail3_na = (@n.xmload3_1.nsg13_lv_nmos[ids] + @n.xmload3_2.nsg13_lv_nmos[ids] + @n.xmload3_3.nsg13_lv_nmos[ids] + @n.xmload3_4.nsg13_lv_nmos[ids]) * 1e9
let error_itail3_pct = (itail3_na / tuning_na - 1) * 100
print itail3_na error_itail3_pct
let itail4_na = (@n.xmload4_1.nsg13_lv_nmos[ids] + @n.xmload4_2.nsg13_lv_nmos[ids] + @n.xmload4_3.nsg13_lv_nmos[ids] + @n.xmload4_4.nsg13_lv_nmos[ids]) * 1e9
let error_itail4_pct = (itail4_na / tuning_na - 1) * 100
print itail4_na error_itail4_pct
let itail5_na = (@n.xmload5_1.nsg13_lv_nmos[ids] + @n.xmload5_2.nsg13_lv_nmos[ids] + @n.xmload5_3.nsg13_lv_nmos[ids] + @n.xmload5_4.nsg13_lv_nmos[ids]) * 1e9
let error_itail5_pct = (itail5_na / tuning_na - 1) * 100
print itail5_na error_itail5_pct
let bias_supply_ua = i(vsupply) * 1e6
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
let tail_vtune_0p6_na = itail1_na
print bias_supply_ua vcasn_v vcasp_v tail_vtune_0p6_na

* itail1 at both ends of the tuning range
alter @vtune[dc] = 0
op
let tail_vtune_0_na = (@n.xmload1_1.nsg13_lv_nmos[ids] + @n.xmload1_2.nsg13_lv_nmos[ids] + @n.xmload1_3.nsg13_lv_nmos[ids] + @n.xmload1_4.nsg13_lv_nmos[ids]) * 1e9
print tail_vtune_0_na
alter @vtune[dc] = 1.2
op
let tail_vtune_1p2_na = (@n.xmload1_1.nsg13_lv_nmos[ids] + @n.xmload1_2.nsg13_lv_nmos[ids] + @n.xmload1_3.nsg13_lv_nmos[ids] + @n.xmload1_4.nsg13_lv_nmos[ids]) * 1e9
print tail_vtune_1p2_na
.endc"}
