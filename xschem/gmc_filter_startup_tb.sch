v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter start-up testbench: vdd and ibias ramp from 0 in 10 us with 200 mV differential input, 0.5 pF on each output} -760 -540 0 0 0.6 0.6 {}
C {devices/vsource.sym} -700 -400 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 10u \{vdd\})" savecurrent=false}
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
C {devices/isource.sym} -220 -400 0 0 {name=Ibias value="dc \{ibias_a\} pwl(0 0 10u \{ibias_a\})"}
C {devices/lab_pin.sym} -220 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -100 -400 0 0 {name=Vinp value="dc 0 ac 0.5 pwl(0 0.1 1 0.1)" savecurrent=false}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l11 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 20 -400 0 0 {name=Vinn value="dc 0 ac 0.5 180 pwl(0 -0.1 1 -0.1)" savecurrent=false}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l13 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l14 sig_type=std_logic lab=vcm}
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

* the expected final output: the tuned gain at 10 Hz times the input, plus the output at zero input
op
let vout_zero = v(voutp) - v(voutn)
set vout_zero = \"$&vout_zero\"
ac lin 1 10 10
let gain_10 = real(v(voutp) - v(voutn))
let drive = @vinp[pwl]
let input_v = 2 * drive[1]
let startup_expected_mv = (gain_10 * input_v + $vout_zero) * 1000
let vtune_v = $tuned_vtune
print vtune_v startup_expected_mv

* The bias reference's node charges slowly through its long diode stack, and the default
* trapezoidal steps stall there, so the start-up runs with gear and a tighter reltol.
option method=gear reltol=1e-4
tran 10u 12m 0 10u
let vout_d = v(voutp) - v(voutn)
let vout_cm = (v(voutp) + v(voutn)) / 2 - v(vcm)
let cm_v1 = (v(xdut.v1p) + v(xdut.v1n)) / 2 - v(vcm)
let cm_vl = (v(xdut.vlp) + v(xdut.vln)) / 2 - v(vcm)
let cm_v3 = (v(xdut.v3p) + v(xdut.v3n)) / 2 - v(vcm)
wrdata startup.txt v(vdd) vout_d vout_cm cm_v1 cm_vl cm_v3
.endc"}
