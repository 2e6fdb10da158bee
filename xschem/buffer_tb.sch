v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer testbench: a fixed 0.5 pF copy and a switched-load copy on the same inputs} -760 -540 0 0 0.6 0.6 {}
C {devices/vsource.sym} -700 -400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -700 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -370 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -580 -400 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -580 -430 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -370 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} -460 -400 0 0 {name=Vcm value=0.7 savecurrent=false}
C {devices/lab_pin.sym} -460 -430 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -460 -370 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} -340 -400 0 0 {name=Vinp value="0 ac 0.5 sin(0 0.1 10k 0 0 0)" savecurrent=false}
C {devices/lab_pin.sym} -340 -430 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -340 -370 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {devices/vcvs.sym} -200 -400 0 0 {name=Einn value=-1}
C {devices/lab_pin.sym} -200 -430 0 1 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -200 -370 0 1 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -240 -420 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -240 -380 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} -80 -400 0 0 {name=Vmeas value=0 savecurrent=false}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l14 sig_type=std_logic lab=inp1}
C {devices/vsource.sym} 40 -400 0 0 {name=Vsup1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 40 -430 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -370 0 0 {name=l16 sig_type=std_logic lab=vdd1}
C {devices/vsource.sym} 160 -400 0 0 {name=Vsup2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 160 -430 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 -370 0 0 {name=l18 sig_type=std_logic lab=vdd2}
C {devices/vsource.sym} 280 -400 0 0 {name=Vcon value="pulse(0 1 2.6u 1n 1n 2.398u 5u)" savecurrent=false}
C {devices/lab_pin.sym} 280 -430 0 0 {name=l19 sig_type=std_logic lab=con}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 -400 0 0 {name=Vres value="pulse(0 1 2n 1n 1n 2.59u 5u)" savecurrent=false}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l21 sig_type=std_logic lab=res}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l22 sig_type=std_logic lab=0}
T {bias stand-in: ideal 100 nA into the reference diode (six 2/5 um fingers in series), until the bias cell replaces it} -760 -260 0 0 0.3 0.3 {}
C {devices/isource.sym} -700 -180 0 0 {name=Ibias value=100n}
C {devices/lab_pin.sym} -700 -210 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -150 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -180 0 0 {name=Mref1
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -210 0 1 {name=lref1d sig_type=std_logic lab=ref_1}
C {devices/lab_pin.sym} -620 -180 0 0 {name=lref1g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -580 -150 0 1 {name=lref1s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -180 0 1 {name=lref1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -530 -180 0 0 {name=Mref2
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -510 -210 0 1 {name=lref2d sig_type=std_logic lab=ref_2}
C {devices/lab_pin.sym} -550 -180 0 0 {name=lref2g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -510 -150 0 1 {name=lref2s sig_type=std_logic lab=ref_1}
C {devices/lab_pin.sym} -510 -180 0 1 {name=lref2b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -180 0 0 {name=Mref3
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -210 0 1 {name=lref3d sig_type=std_logic lab=ref_3}
C {devices/lab_pin.sym} -480 -180 0 0 {name=lref3g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -440 -150 0 1 {name=lref3s sig_type=std_logic lab=ref_2}
C {devices/lab_pin.sym} -440 -180 0 1 {name=lref3b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -390 -180 0 0 {name=Mref4
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -370 -210 0 1 {name=lref4d sig_type=std_logic lab=ref_4}
C {devices/lab_pin.sym} -410 -180 0 0 {name=lref4g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -370 -150 0 1 {name=lref4s sig_type=std_logic lab=ref_3}
C {devices/lab_pin.sym} -370 -180 0 1 {name=lref4b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -180 0 0 {name=Mref5
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -210 0 1 {name=lref5d sig_type=std_logic lab=ref_5}
C {devices/lab_pin.sym} -340 -180 0 0 {name=lref5g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -300 -150 0 1 {name=lref5s sig_type=std_logic lab=ref_4}
C {devices/lab_pin.sym} -300 -180 0 1 {name=lref5b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -180 0 0 {name=Mref6
l=5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -230 -210 0 1 {name=lref6d sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -270 -180 0 0 {name=lref6g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -230 -150 0 1 {name=lref6s sig_type=std_logic lab=ref_5}
C {devices/lab_pin.sym} -230 -180 0 1 {name=lref6b sig_type=std_logic lab=vss}
T {fixed 0.5 pF load} -340 30 0 0 0.3 0.3 {}
C {out_buffer.sym} -200 150 0 0 {name=x1}
C {devices/lab_pin.sym} -340 130 0 0 {name=l29 sig_type=std_logic lab=inp1}
C {devices/lab_pin.sym} -340 170 0 0 {name=l30 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -60 130 0 1 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -60 170 0 1 {name=l32 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -260 250 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -200 250 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -140 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 50 0 0 {name=l36 sig_type=std_logic lab=vdd1}
C {devices/capa.sym} 40 150 0 0 {name=Cfixp
m=1
value="\{cload\}"}
C {devices/lab_pin.sym} 40 120 0 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 40 180 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 150 0 0 {name=Cfixn
m=1
value="\{cload\}"}
C {devices/lab_pin.sym} 140 120 0 0 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 140 180 0 0 {name=l40 sig_type=std_logic lab=vss}
T {switched 0.5 pF load, reset to vcm and then connected} -340 330 0 0 0.3 0.3 {}
C {out_buffer.sym} -200 450 0 0 {name=x2}
C {devices/lab_pin.sym} -340 430 0 0 {name=l41 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -340 470 0 0 {name=l42 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -60 430 0 1 {name=l43 sig_type=std_logic lab=soutp}
C {devices/lab_pin.sym} -60 470 0 1 {name=l44 sig_type=std_logic lab=soutn}
C {devices/lab_pin.sym} -260 550 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -200 550 0 0 {name=l46 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -140 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 350 0 0 {name=l48 sig_type=std_logic lab=vdd2}
C {devices/switch_ngspice.sym} 100 450 0 0 {name=Sconp model=swbench device_model=""}
C {devices/lab_pin.sym} 100 420 0 0 {name=l49 sig_type=std_logic lab=soutp}
C {devices/lab_pin.sym} 100 480 0 0 {name=l50 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 60 450 0 0 {name=l51 sig_type=std_logic lab=con}
C {devices/lab_pin.sym} 60 470 0 0 {name=l52 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 220 450 0 0 {name=Sresp model=swbench device_model=""}
C {devices/lab_pin.sym} 220 420 0 0 {name=l53 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 220 480 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 180 450 0 0 {name=l55 sig_type=std_logic lab=res}
C {devices/lab_pin.sym} 180 470 0 0 {name=l56 sig_type=std_logic lab=0}
C {devices/capa.sym} 340 450 0 0 {name=Choldp
m=1
value="\{cload\}"}
C {devices/lab_pin.sym} 340 420 0 0 {name=l57 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 340 480 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/switch_ngspice.sym} 460 450 0 0 {name=Sconn model=swbench device_model=""}
C {devices/lab_pin.sym} 460 420 0 0 {name=l59 sig_type=std_logic lab=soutn}
C {devices/lab_pin.sym} 460 480 0 0 {name=l60 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 420 450 0 0 {name=l61 sig_type=std_logic lab=con}
C {devices/lab_pin.sym} 420 470 0 0 {name=l62 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 580 450 0 0 {name=Sresn model=swbench device_model=""}
C {devices/lab_pin.sym} 580 420 0 0 {name=l63 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 580 480 0 0 {name=l64 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 450 0 0 {name=l65 sig_type=std_logic lab=res}
C {devices/lab_pin.sym} 540 470 0 0 {name=l66 sig_type=std_logic lab=0}
C {devices/capa.sym} 700 450 0 0 {name=Choldn
m=1
value="\{cload\}"}
C {devices/lab_pin.sym} 700 420 0 0 {name=l67 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 700 480 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -760 700 0 0 {name=control only_toplevel=false value=".model swbench sw vt=0.5 vh=0.1 ron=1k roff=1e9
.control
* inputs at vcm
op
let cm_error_mv = ((v(outp) + v(outn)) / 2 - 0.7) * 1000
let supply_ua = i(vsup1) * 1e6
print cm_error_mv supply_ua

* gain and the admittance of one input, 1 V differential
ac lin 1 10 10
let gin_ns = real(i(vmeas) / v(inp)) * 1e9
print gin_ns
ac lin 1 10k 10k
let gain_10k_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let cin_ff = imag(i(vmeas) / v(inp)) / (2 * pi * 10k) * 1e15
print gain_10k_db cin_ff

* 10 kHz at 400 mVppd differential; held samples and the fixed-load output for the runner
* Half an input period is enough because the two sides are the same, so every sample of the
* second half is the mirror of one in the first. At 5 ns the settling fit gets 10 to 16 points.
tran 5n 50u 0 5n
let input_d = v(inp) - v(inn)
let fixed_d = v(outp) - v(outn)
let held_d = v(holdp) - v(holdn)
wrdata buffer_tran.txt input_d fixed_d held_d
.endc"}
