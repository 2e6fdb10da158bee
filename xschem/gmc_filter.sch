v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Third-order Chebyshev gm-C ladder, fully differential} -1400 -500 0 0 0.6 0.6 {}
C {devices/ipin.sym} -1360 -360 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -1360 -320 0 0 {name=p2 lab=vinn}
C {devices/opin.sym} -1360 -280 0 0 {name=p3 lab=voutp}
C {devices/opin.sym} -1360 -240 0 0 {name=p4 lab=voutn}
C {devices/ipin.sym} -1360 -200 0 0 {name=p5 lab=vtune}
C {devices/ipin.sym} -1360 -160 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -1360 -120 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -1360 -80 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1360 -40 0 0 {name=p9 lab=vss}
T {integrators and their feedback, capacitors on v1, vL and v3} -1000 -300 0 0 0.4 0.4 {}
C {ota.sym} -900 -100 0 0 {name=X1}
C {devices/lab_pin.sym} -1040 -150 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -1040 -130 0 0 {name=l2 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} -1040 -70 0 0 {name=l3 sig_type=std_logic lab=v1p}
C {devices/lab_pin.sym} -1040 -50 0 0 {name=l4 sig_type=std_logic lab=v1n}
C {devices/lab_pin.sym} -760 -120 0 1 {name=l5 sig_type=std_logic lab=v1p}
C {devices/lab_pin.sym} -760 -80 0 1 {name=l6 sig_type=std_logic lab=v1n}
C {devices/lab_pin.sym} -1000 0 3 0 {name=l7 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} -960 0 3 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -920 0 3 0 {name=l9 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -880 0 3 0 {name=l10 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -840 0 3 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -900 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -800 0 3 0 {name=l13 sig_type=std_logic lab=vss}
C {ota.sym} -420 -100 0 0 {name=X2}
C {devices/lab_pin.sym} -560 -150 0 0 {name=l14 sig_type=std_logic lab=v1p}
C {devices/lab_pin.sym} -560 -130 0 0 {name=l15 sig_type=std_logic lab=v1n}
C {devices/lab_pin.sym} -560 -70 0 0 {name=l16 sig_type=std_logic lab=v3p}
C {devices/lab_pin.sym} -560 -50 0 0 {name=l17 sig_type=std_logic lab=v3n}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l18 sig_type=std_logic lab=vLp}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l19 sig_type=std_logic lab=vLn}
C {devices/lab_pin.sym} -520 0 3 0 {name=l20 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} -480 0 3 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -440 0 3 0 {name=l22 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -400 0 3 0 {name=l23 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -360 0 3 0 {name=l24 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 0 3 0 {name=l26 sig_type=std_logic lab=vss}
C {ota.sym} 60 -100 0 0 {name=X3}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l29 sig_type=std_logic lab=vLp}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l30 sig_type=std_logic lab=vLn}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l31 sig_type=std_logic lab=v1p}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l32 sig_type=std_logic lab=v1n}
C {devices/lab_pin.sym} -40 0 3 0 {name=l33 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} 0 0 3 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 40 0 3 0 {name=l35 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 80 0 3 0 {name=l36 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 120 0 3 0 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 0 3 0 {name=l39 sig_type=std_logic lab=vss}
C {ota.sym} 540 -100 0 0 {name=X4}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l40 sig_type=std_logic lab=vLp}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l41 sig_type=std_logic lab=vLn}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 680 -120 0 1 {name=l44 sig_type=std_logic lab=v3p}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l45 sig_type=std_logic lab=v3n}
C {devices/lab_pin.sym} 440 0 3 0 {name=l46 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} 480 0 3 0 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 520 0 3 0 {name=l48 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 560 0 3 0 {name=l49 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 600 0 3 0 {name=l50 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 0 3 0 {name=l52 sig_type=std_logic lab=vss}
C {ota.sym} 1020 -100 0 0 {name=X5}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l53 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 880 -70 0 0 {name=l55 sig_type=std_logic lab=v3p}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l56 sig_type=std_logic lab=v3n}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l57 sig_type=std_logic lab=v3p}
C {devices/lab_pin.sym} 1160 -80 0 1 {name=l58 sig_type=std_logic lab=v3n}
C {devices/lab_pin.sym} 920 0 3 0 {name=l59 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} 960 0 3 0 {name=l60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1000 0 3 0 {name=l61 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1040 0 3 0 {name=l62 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1080 0 3 0 {name=l63 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 0 3 0 {name=l65 sig_type=std_logic lab=vss}
T {bias, output buffer and capacitor array} -1000 200 0 0 0.4 0.4 {}
C {ota_bias.sym} -900 440 0 0 {name=XB}
C {devices/lab_pin.sym} -1040 380 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -1040 440 0 0 {name=l67 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -1040 500 0 0 {name=l68 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -760 340 0 1 {name=l69 sig_type=std_logic lab=itail1}
C {devices/lab_pin.sym} -760 360 0 1 {name=l70 sig_type=std_logic lab=itail2}
C {devices/lab_pin.sym} -760 380 0 1 {name=l71 sig_type=std_logic lab=itail3}
C {devices/lab_pin.sym} -760 400 0 1 {name=l72 sig_type=std_logic lab=itail4}
C {devices/lab_pin.sym} -760 420 0 1 {name=l73 sig_type=std_logic lab=itail5}
C {devices/lab_pin.sym} -760 460 0 1 {name=l74 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -760 500 0 1 {name=l75 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} -760 540 0 1 {name=l76 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} -900 300 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -900 580 3 0 {name=l78 sig_type=std_logic lab=vss}
T {the buffer's bias units copy the reference diode, so vbn is the ibias net} -520 260 0 0 0.3 0.3 {}
C {out_buffer.sym} -340 440 0 0 {name=XO}
C {devices/lab_pin.sym} -480 420 0 0 {name=l79 sig_type=std_logic lab=v3p}
C {devices/lab_pin.sym} -480 460 0 0 {name=l80 sig_type=std_logic lab=v3n}
C {devices/lab_pin.sym} -200 420 0 1 {name=l81 sig_type=std_logic lab=voutp}
C {devices/lab_pin.sym} -200 460 0 1 {name=l82 sig_type=std_logic lab=voutn}
C {devices/lab_pin.sym} -400 540 3 0 {name=l83 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -340 540 3 0 {name=l84 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -340 340 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 540 3 0 {name=l86 sig_type=std_logic lab=vss}
C {cap_array.sym} 200 440 0 0 {name=XC}
C {devices/lab_pin.sym} 80 390 0 0 {name=l87 sig_type=std_logic lab=v1p}
C {devices/lab_pin.sym} 80 410 0 0 {name=l88 sig_type=std_logic lab=v1n}
C {devices/lab_pin.sym} 80 430 0 0 {name=l89 sig_type=std_logic lab=v3p}
C {devices/lab_pin.sym} 80 450 0 0 {name=l90 sig_type=std_logic lab=v3n}
C {devices/lab_pin.sym} 80 470 0 0 {name=l91 sig_type=std_logic lab=vLp}
C {devices/lab_pin.sym} 80 490 0 0 {name=l92 sig_type=std_logic lab=vLn}
C {devices/lab_pin.sym} 200 540 3 0 {name=l93 sig_type=std_logic lab=vss}
