v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA gm_vd testbench} -760 -520 0 0 0.6 0.6 {}
N 20 -400 20 -350 {lab=vbp}
N 20 -350 60 -350 {lab=vbp}
N 60 -370 60 -350 {lab=vbp}
N 60 -400 100 -400 {lab=vbias}
N 100 -400 100 -450 {lab=vbias}
N 60 -430 60 -450 {lab=vbias}
N 60 -450 100 -450 {lab=vbias}
N -200 250 -200 270 {lab=itail}
N -160 250 -160 295 {lab=vbp}
N -120 250 -120 320 {lab=vcasn}
N -80 250 -80 345 {lab=vcasp}
N -40 250 -40 370 {lab=vcm}
N 0 250 0 395 {lab=vss}
C {devices/vsource.sym} -700 -400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -700 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -370 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -580 -400 0 0 {name=Vss value="0" savecurrent=false}
C {devices/lab_pin.sym} -580 -430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -370 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} -460 -400 0 0 {name=Vbias value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -460 -430 0 0 {name=l5 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -460 -370 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} -340 -400 0 0 {name=Vcm value="0.7 ac 0" savecurrent=false}
C {devices/lab_pin.sym} -340 -430 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -340 -370 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} -700 -180 0 0 {name=Vinref value="0.7" savecurrent=false}
C {devices/lab_pin.sym} -700 -210 0 0 {name=l9 sig_type=std_logic lab=inref}
C {devices/lab_pin.sym} -700 -150 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 -180 0 0 {name=Voutref value="0.7" savecurrent=false}
C {devices/lab_pin.sym} 260 -210 0 0 {name=l11 sig_type=std_logic lab=outref}
C {devices/lab_pin.sym} 260 -150 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/isource.sym} -220 -400 0 0 {name=Itail value="\{tail_guess\}"}
C {devices/lab_pin.sym} -220 -430 0 0 {name=l13 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l14 sig_type=std_logic lab=itail}
C {devices/isource.sym} -100 -400 0 0 {name=Ibp value=0.2u}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l16 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -400 0 0 {name=Mbp
l=\{follower_l\}
w=\{follower_w\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 -450 0 0 {name=l18 sig_type=std_logic lab=vbias}
C {devices/vsource.sym} 220 -400 0 0 {name=Vcasn value="\{vcasn\}" savecurrent=false}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l19 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} 340 -400 0 0 {name=Vcasp value="\{vcasp\}" savecurrent=false}
C {devices/lab_pin.sym} 340 -430 0 0 {name=l21 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/vsource.sym} -580 -180 0 0 {name=Vi1p value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} -580 -210 0 0 {name=l23 sig_type=std_logic lab=in1p}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l24 sig_type=std_logic lab=inref}
C {devices/vcvs.sym} -420 -180 0 0 {name=Ei1n value=-1}
C {devices/lab_pin.sym} -420 -210 0 1 {name=l25 sig_type=std_logic lab=in1n}
C {devices/lab_pin.sym} -420 -150 0 1 {name=l26 sig_type=std_logic lab=inref}
C {devices/lab_pin.sym} -460 -200 0 0 {name=l27 sig_type=std_logic lab=in1p}
C {devices/lab_pin.sym} -460 -160 0 0 {name=l28 sig_type=std_logic lab=inref}
C {devices/vsource.sym} -300 -180 0 0 {name=Vi2p value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} -300 -210 0 0 {name=l29 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} -300 -150 0 0 {name=l30 sig_type=std_logic lab=inref}
C {devices/vsource.sym} -180 -180 0 0 {name=Vi2n value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} -180 -210 0 0 {name=l31 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l32 sig_type=std_logic lab=inref}
C {devices/vsource.sym} 380 -180 0 0 {name=Vop value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 380 -210 0 0 {name=l33 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l34 sig_type=std_logic lab=outref}
C {devices/vsource.sym} 500 -180 0 0 {name=Von value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 500 -210 0 0 {name=l35 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l36 sig_type=std_logic lab=outref}
C {devices/res.sym} 620 -180 0 0 {name=Rholdp value=1 format="@name @pinlist @value"}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l38 sig_type=std_logic lab=hp}
C {devices/res.sym} 740 -180 0 0 {name=Rholdn value=1 format="@name @pinlist @value"}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l40 sig_type=std_logic lab=hn}
C {ota.sym} -100 150 0 0 {name=x1}
C {devices/lab_pin.sym} -240 100 0 0 {name=l41 sig_type=std_logic lab=in1p}
C {devices/lab_pin.sym} -240 120 0 0 {name=l42 sig_type=std_logic lab=in1n}
C {devices/lab_pin.sym} -240 180 0 0 {name=l43 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} -240 200 0 0 {name=l44 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 40 130 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 40 170 0 1 {name=l46 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -100 50 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 270 0 0 {name=l48 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} -160 295 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -120 320 0 0 {name=l50 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -80 345 0 0 {name=l51 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -40 370 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 395 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -760 400 0 0 {name=control only_toplevel=false value=".control
* tune
dc vi1p -0.2 0.2 0.002
let vd = 2 * (v(in1p) - v(inref))
let current = i(vop)
let gm = deriv(current) / deriv(vd)
meas dc gm_zero find gm at=0
meas dc gm_plus find gm at=0.1
meas dc gm_minus find gm at=-0.1
meas dc gm_half find gm at=0.05
meas dc gm_half_minus find gm at=-0.05
* the fall at both ends of 200 mV, so that neither sign is dropped
let gm_linearity_pct = (1 - gm_plus / gm_zero) * 100
print gm_linearity_pct
let gm_linearity_pct = (1 - gm_minus / gm_zero) * 100
print gm_linearity_pct
let gm_at_zero = gm_zero
print gm_at_zero
* i = a1 vd + a3 vd^3 gives gm = a1 + 3 a3 vd^2; both signs of vd = 0.1 V cancel an even term
let third_order_a_per_v3 = ((gm_half + gm_half_minus) / 2 - gm_zero) / (3 * 0.1 * 0.1)
print third_order_a_per_v3
.endc"}
