v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter noise testbench: one differential input source, 0.5 pF on each output} -760 -540 0 0 0.6 0.6 {}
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
C {devices/isource.sym} -220 -400 0 0 {name=Ibias value="\{ibias_a\}"}
C {devices/lab_pin.sym} -220 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -100 -400 0 0 {name=Vd value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l11 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 60 -400 0 0 {name=Ep value=0.5}
C {devices/lab_pin.sym} 60 -430 0 1 {name=l13 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l28 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 200 -400 0 0 {name=En value=-0.5}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l30 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 160 -420 0 0 {name=l32 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 160 -380 0 0 {name=l33 sig_type=std_logic lab=0}
C {gmc_filter.sym} -400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -540 -60 0 0 {name=l15 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -540 -40 0 0 {name=l16 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} -260 -20 0 1 {name=l17 sig_type=std_logic lab=voutp}
C {devices/lab_pin.sym} -260 20 0 1 {name=l18 sig_type=std_logic lab=voutn}
C {devices/lab_pin.sym} -540 20 0 0 {name=l19 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -540 40 0 0 {name=l20 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -540 60 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 100 3 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/capa.sym} -100 0 0 0 {name=Cloadp
m=1
value=0.5p}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l24 sig_type=std_logic lab=voutp}
C {devices/lab_pin.sym} -100 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=Cloadn
m=1
value=0.5p}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l26 sig_type=std_logic lab=voutn}
C {devices/lab_pin.sym} 0 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -760 200 0 0 {name=control only_toplevel=false value=".param ibias_a=100n
.control
* tune

* input-referred noise in the band; the last 1 asks for the share of every device, which goes to the runner
noise v(voutp,voutn) vd dec 20 1 30k 1
print all > noise_by_device.txt
let noise_uvrms = inoise_total * 1e6
print noise_uvrms

* output noise to 100 MHz, which the 200 kHz sampler folds into its band
noise v(voutp,voutn) vd dec 20 1 100meg
let sampled_noise_uvrms = onoise_total * 1e6
let vtune_v = $tuned_vtune
print sampled_noise_uvrms vtune_v
.endc"}
