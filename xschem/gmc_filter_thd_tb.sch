v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter THD testbench: 400 mVppd differential sine at 10 kHz, 0.5 pF on each output} -760 -540 0 0 0.6 0.6 {}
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
* 400 mVppd differential, each side 100 mV about vcm
.param amplitude=0.1 f0=10k
.control
* tune

* a whole number of periods at a fixed step, after a fixed number of periods of settling
let sine = @vinp[sin]
let thd_f0_hz = sine[2]
let record_periods = 8
let settle_periods = 4
let period_points = 200
let step = 1 / (thd_f0_hz * period_points)
let start = settle_periods / thd_f0_hz
* ngspice's last point carries the error of its final short step, so the run goes a few steps past the record
let stop = (settle_periods + record_periods) / thd_f0_hz + 4 * step
let last = record_periods * period_points
let vtune_v = $tuned_vtune
print vtune_v thd_f0_hz record_periods
set thd_f0_hz = \"$&thd_f0_hz\"
set step = \"$&step\"
set start = \"$&start\"
set stop = \"$&stop\"
set last = \"$&last\"
tran $step $stop $start $step
let vd = v(voutp) - v(voutn)

* ngspice's own estimate from the last period, for the comparison with benches/fft.py
set nfreqs = 10
fourier $thd_f0_hz vd

* ngspice keeps no point before the start, so the first point of linearize is off and the record begins one step later
linearize vd
let record = vd[1,$last]
let record_time = time[1,$last]
setscale record_time
wrdata thd_record.txt record
.endc"}
