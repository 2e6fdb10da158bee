cap_ratio: capacitance of C1a against C3a in the extracted cap_array

Xdut c1a c1b c2a c2b c3a c3b vss cap_array

* top plates sit at mid-supply, near the filter's common mode, and one is driven at a
* time while the others and vss stay at AC ground
Vc1a c1a 0 dc {vdd/2} ac 1
Vc1b c1b 0 dc {vdd/2}
Vc2a c2a 0 dc {vdd/2}
Vc2b c2b 0 dc {vdd/2}
Vc3a c3a 0 dc {vdd/2} ac 0
Vc3b c3b 0 dc {vdd/2}
Vss vss 0 dc 0

.control
ac lin 1 1e6 1e6
let c1a_ff = abs(imag(i(vc1a))) / (2 * pi * 1e6) * 1e15
print c1a_ff

alter vc1a acmag = 0
alter vc3a acmag = 1
ac lin 1 1e6 1e6
let c3a_ff = abs(imag(i(vc3a))) / (2 * pi * 1e6) * 1e15
print c3a_ff

let ratio_error_pct = (ac1.c1a_ff / c3a_ff / 1.5 - 1) * 100
print ratio_error_pct

* in the filter the a and b plates swing in opposite senses, so their coupling counts twice
alter vc3b acmag = -1
ac lin 1 1e6 1e6
let c3a_diff_ff = abs(imag(i(vc3a))) / (2 * pi * 1e6) * 1e15
alter vc3a acmag = 0
alter vc3b acmag = 0
alter vc1a acmag = 1
alter vc1b acmag = -1
ac lin 1 1e6 1e6
let c1a_diff_ff = abs(imag(i(vc1a))) / (2 * pi * 1e6) * 1e15
let c3a_diff_ff = ac3.c3a_diff_ff
let diff_ratio_error_pct = (c1a_diff_ff / c3a_diff_ff / 1.5 - 1) * 100
print c1a_diff_ff c3a_diff_ff diff_ratio_error_pct
.endc
.end
