v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA integrator testbench} -760 -520 0 0 0.6 0.6 {}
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
C {devices/res.sym} 300 150 0 0 {name=Rc3p value=1 format="@name @pinlist @value"}
C {devices/lab_pin.sym} 300 120 0 0 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 180 0 0 {name=l42 sig_type=std_logic lab=c3p}
C {devices/res.sym} 420 150 0 0 {name=Rc3n value=1 format="@name @pinlist @value"}
C {devices/lab_pin.sym} 420 120 0 0 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 180 0 0 {name=l44 sig_type=std_logic lab=c3n}
C {sg13g2_pr/cap_cmim.sym} 560 150 0 0 {name=C3p1
model=cap_cmim
w=21u
l=21u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 120 0 0 {name=l45 sig_type=std_logic lab=c3p}
C {devices/lab_pin.sym} 560 180 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 150 0 0 {name=C3p2
model=cap_cmim
w=21u
l=21u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l47 sig_type=std_logic lab=c3p}
C {devices/lab_pin.sym} 720 180 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 150 0 0 {name=C3n1
model=cap_cmim
w=21u
l=21u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 880 120 0 0 {name=l49 sig_type=std_logic lab=c3n}
C {devices/lab_pin.sym} 880 180 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 150 0 0 {name=C3n2
model=cap_cmim
w=21u
l=21u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l51 sig_type=std_logic lab=c3n}
C {devices/lab_pin.sym} 1040 180 0 0 {name=l52 sig_type=std_logic lab=vss}
C {ota.sym} -100 150 0 0 {name=x1}
C {devices/lab_pin.sym} -240 100 0 0 {name=l53 sig_type=std_logic lab=in1p}
C {devices/lab_pin.sym} -240 120 0 0 {name=l54 sig_type=std_logic lab=in1n}
C {devices/lab_pin.sym} -240 180 0 0 {name=l55 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} -240 200 0 0 {name=l56 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 40 130 0 1 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 40 170 0 1 {name=l58 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -100 50 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 270 0 0 {name=l60 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} -160 295 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -120 320 0 0 {name=l62 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -80 345 0 0 {name=l63 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -40 370 0 0 {name=l64 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 395 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -760 400 0 0 {name=control only_toplevel=false value=".control
* tune

* outputs free on C3, with vd1 of 1 V AC
alter rholdp = 1e12
alter rholdn = 1e12
alter @vi1p[acmag] = 0.5
ac dec 40 0.1 100meg
let gain = v(outp) - v(outn)
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
meas ac integrator_dc_gain_db find gain_db at=0.1
meas ac unity_gain_hz when gain_db=0 fall=1
meas ac phase_at_unity_deg find phase_deg at=unity_gain_hz
let integrator_phase_error_deg = phase_at_unity_deg + 90
print integrator_phase_error_deg
.endc"}
