v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter switched-load testbench: a fixed 0.5 pF copy and a copy whose 0.5 pF is reset and reconnected every 5 us} -760 -540 0 0 0.6 0.6 {}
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
C {devices/vsource.sym} -100 -400 0 0 {name=Vinp value="dc 0 ac 0.5 sin(0 \{amplitude\} \{f0\})" savecurrent=false}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l11 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} 20 -400 0 0 {name=Vinn value="dc 0 ac 0.5 180 sin(0 \{-amplitude\} \{f0\})" savecurrent=false}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l13 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l14 sig_type=std_logic lab=vcm}
T {fixed 0.5 pF load} -540 -130 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 140 -400 0 0 {name=Vcon value="pulse(0 1 2.6u 1n 1n 2.398u 5u)" savecurrent=false}
C {devices/lab_pin.sym} 140 -430 0 0 {name=l28 sig_type=std_logic lab=con}
C {devices/lab_pin.sym} 140 -370 0 0 {name=l29 sig_type=std_logic lab=0}
C {devices/vsource.sym} 260 -400 0 0 {name=Vres value="pulse(0 1 2n 1n 1n 2.59u 5u)" savecurrent=false}
C {devices/lab_pin.sym} 260 -430 0 0 {name=l30 sig_type=std_logic lab=res}
C {devices/lab_pin.sym} 260 -370 0 0 {name=l31 sig_type=std_logic lab=0}
T {switched 0.5 pF load, reset to vcm and then connected} -540 170 0 0 0.3 0.3 {}
C {gmc_filter.sym} -400 300 0 0 {name=xheld}
C {devices/lab_pin.sym} -540 240 0 0 {name=l32 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -540 260 0 0 {name=l33 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} -260 280 0 1 {name=l34 sig_type=std_logic lab=soutp}
C {devices/lab_pin.sym} -260 320 0 1 {name=l35 sig_type=std_logic lab=soutn}
C {devices/lab_pin.sym} -540 320 0 0 {name=l36 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} -540 340 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -540 360 0 0 {name=l38 sig_type=std_logic lab=ibias2}
C {devices/lab_pin.sym} -400 200 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 400 3 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/isource.sym} -220 -250 0 0 {name=Ibias2 value="\{ibias_a\}"}
C {devices/lab_pin.sym} -220 -280 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -220 0 0 {name=l42 sig_type=std_logic lab=ibias2}
C {devices/switch_ngspice.sym} -100 300 0 0 {name=Sconp model=swbench device_model=""}
C {devices/lab_pin.sym} -100 270 0 0 {name=l43 sig_type=std_logic lab=soutp}
C {devices/lab_pin.sym} -100 330 0 0 {name=l44 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} -140 300 0 0 {name=l45 sig_type=std_logic lab=con}
C {devices/lab_pin.sym} -140 320 0 0 {name=l46 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 20 300 0 0 {name=Sresp model=swbench device_model=""}
C {devices/lab_pin.sym} 20 270 0 0 {name=l47 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 300 0 0 {name=l49 sig_type=std_logic lab=res}
C {devices/lab_pin.sym} -20 320 0 0 {name=l50 sig_type=std_logic lab=0}
C {devices/capa.sym} 140 300 0 0 {name=Choldp
m=1
value=0.5p}
C {devices/lab_pin.sym} 140 270 0 0 {name=l51 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 140 330 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/switch_ngspice.sym} 260 300 0 0 {name=Sconn model=swbench device_model=""}
C {devices/lab_pin.sym} 260 270 0 0 {name=l53 sig_type=std_logic lab=soutn}
C {devices/lab_pin.sym} 260 330 0 0 {name=l54 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 220 300 0 0 {name=l55 sig_type=std_logic lab=con}
C {devices/lab_pin.sym} 220 320 0 0 {name=l56 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 380 300 0 0 {name=Sresn model=swbench device_model=""}
C {devices/lab_pin.sym} 380 270 0 0 {name=l57 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 380 330 0 0 {name=l58 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 340 300 0 0 {name=l59 sig_type=std_logic lab=res}
C {devices/lab_pin.sym} 340 320 0 0 {name=l60 sig_type=std_logic lab=0}
C {devices/capa.sym} 500 300 0 0 {name=Choldn
m=1
value=0.5p}
C {devices/lab_pin.sym} 500 270 0 0 {name=l61 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 500 330 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -760 500 0 0 {name=control only_toplevel=false value=".param ibias_a=100n
* 400 mVppd differential, each side 100 mV about vcm
.param amplitude=0.1 f0=10k
.model swbench sw vt=0.5 vh=0.1 ron=1k roff=1e9
.control
* tune

* two sampler periods of settling, then half an input period recorded
* The two sides are the same, so every held sample of the second half of the input period is the mirror
* of one in the first. The step is held to 50 ns between the switch edges because at 250 ns the held
* error read 0.22 % at tt against 0.010 % at 50 ns.
let sine = @vinp[sin]
let input_hz = sine[2]
let input_peak_mv = 2 * sine[1] * 1000
let settle_periods = 0.1
let record_periods = 0.5
let max_step = 50n
let start = settle_periods / input_hz
* a few steps past the record, so the last window's switch has opened fully
let stop = (settle_periods + record_periods) / input_hz + 4 * max_step
let vtune_v = $tuned_vtune
print vtune_v input_hz input_peak_mv settle_periods record_periods
set max_step = \"$&max_step\"
set start = \"$&start\"
set stop = \"$&stop\"
tran $max_step $stop $start $max_step
let fixed_d = v(voutp) - v(voutn)
let held_d = v(holdp) - v(holdn)
wrdata switched_load.txt fixed_d held_d v(con)
.endc"}
