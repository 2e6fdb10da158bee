Output buffer at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.option tnom=27 gmin=1e-15
.include out_buffer.spice

vdd vdd 0 1.2
vss vss 0 0
vcm vcm 0 0.7

* bias stand-in: 100 nA from its own supply into the reference diode
vbias vbias 0 1.2
ibias vbias vbn 1e-07
xref_1 ref_1 vbn vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xref_2 ref_2 vbn ref_1 vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xref_3 ref_3 vbn ref_2 vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xref_4 ref_4 vbn ref_3 vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xref_5 ref_5 vbn ref_4 vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xref_6 vbn vbn ref_5 vss sg13_lv_nmos w=2.0u l=5.0u ng=1

* inn mirrors inp about vcm, so vip alone sets half the differential input
vip inp vcm dc 0 ac 0.5 pulse(0 0.01 0.2u 1n 1n 10u 20u)
ein inn vcm inp vcm -1

cloadp outp vss 5e-13
cloadn outn vss 5e-13

xbuf inp inn outp outn vbn vcm vdd vss out_buffer

.control
* low: -100 mV a side
alter @vip[dc] = -0.1
op
let error_low = v(outp) - v(inp)
print error_low
let room_low_mti_1_6 = abs(@n.xbuf.xmti_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmti_1_6.nsg13_lv_nmos[vdss])
let room_low_mti_2_6 = abs(@n.xbuf.xmti_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmti_2_6.nsg13_lv_nmos[vdss])
let room_low_mip = abs(@n.xbuf.xmip.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmip.nsg13_lv_nmos[vdss])
let room_low_min = abs(@n.xbuf.xmin.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmin.nsg13_lv_nmos[vdss])
let room_low_mtf_1_6 = abs(@n.xbuf.xmtf_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtf_1_6.nsg13_lv_nmos[vdss])
let room_low_mtf_2_6 = abs(@n.xbuf.xmtf_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtf_2_6.nsg13_lv_nmos[vdss])
let room_low_mlp_1 = abs(@n.xbuf.xmlp_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmlp_1.nsg13_lv_pmos[vdss])
let room_low_mlp_2 = abs(@n.xbuf.xmlp_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmlp_2.nsg13_lv_pmos[vdss])
let room_low_mln_1 = abs(@n.xbuf.xmln_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmln_1.nsg13_lv_pmos[vdss])
let room_low_mln_2 = abs(@n.xbuf.xmln_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmln_2.nsg13_lv_pmos[vdss])
let room_low_mqtp_6 = abs(@n.xbuf.xmqtp_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqtp_6.nsg13_lv_nmos[vdss])
let room_low_mqop = abs(@n.xbuf.xmqop.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqop.nsg13_lv_nmos[vdss])
let room_low_mqmp = abs(@n.xbuf.xmqmp.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqmp.nsg13_lv_nmos[vdss])
let room_low_mqtn_6 = abs(@n.xbuf.xmqtn_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqtn_6.nsg13_lv_nmos[vdss])
let room_low_mqon = abs(@n.xbuf.xmqon.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqon.nsg13_lv_nmos[vdss])
let room_low_mqmn = abs(@n.xbuf.xmqmn.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqmn.nsg13_lv_nmos[vdss])
print room_low_mti_1_6 room_low_mti_2_6 room_low_mip room_low_min room_low_mtf_1_6 room_low_mtf_2_6 room_low_mlp_1 room_low_mlp_2 room_low_mln_1 room_low_mln_2 room_low_mqtp_6 room_low_mqop room_low_mqmp room_low_mqtn_6 room_low_mqon room_low_mqmn

* high: +100 mV a side
alter @vip[dc] = 0.1
op
let error_high = v(outp) - v(inp)
print error_high
let room_high_mti_1_6 = abs(@n.xbuf.xmti_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmti_1_6.nsg13_lv_nmos[vdss])
let room_high_mti_2_6 = abs(@n.xbuf.xmti_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmti_2_6.nsg13_lv_nmos[vdss])
let room_high_mip = abs(@n.xbuf.xmip.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmip.nsg13_lv_nmos[vdss])
let room_high_min = abs(@n.xbuf.xmin.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmin.nsg13_lv_nmos[vdss])
let room_high_mtf_1_6 = abs(@n.xbuf.xmtf_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtf_1_6.nsg13_lv_nmos[vdss])
let room_high_mtf_2_6 = abs(@n.xbuf.xmtf_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtf_2_6.nsg13_lv_nmos[vdss])
let room_high_mlp_1 = abs(@n.xbuf.xmlp_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmlp_1.nsg13_lv_pmos[vdss])
let room_high_mlp_2 = abs(@n.xbuf.xmlp_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmlp_2.nsg13_lv_pmos[vdss])
let room_high_mln_1 = abs(@n.xbuf.xmln_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmln_1.nsg13_lv_pmos[vdss])
let room_high_mln_2 = abs(@n.xbuf.xmln_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmln_2.nsg13_lv_pmos[vdss])
let room_high_mqtp_6 = abs(@n.xbuf.xmqtp_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqtp_6.nsg13_lv_nmos[vdss])
let room_high_mqop = abs(@n.xbuf.xmqop.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqop.nsg13_lv_nmos[vdss])
let room_high_mqmp = abs(@n.xbuf.xmqmp.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqmp.nsg13_lv_nmos[vdss])
let room_high_mqtn_6 = abs(@n.xbuf.xmqtn_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqtn_6.nsg13_lv_nmos[vdss])
let room_high_mqon = abs(@n.xbuf.xmqon.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqon.nsg13_lv_nmos[vdss])
let room_high_mqmn = abs(@n.xbuf.xmqmn.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqmn.nsg13_lv_nmos[vdss])
print room_high_mti_1_6 room_high_mti_2_6 room_high_mip room_high_min room_high_mtf_1_6 room_high_mtf_2_6 room_high_mlp_1 room_high_mlp_2 room_high_mln_1 room_high_mln_2 room_high_mqtp_6 room_high_mqop room_high_mqmp room_high_mqtn_6 room_high_mqon room_high_mqmn

* mid: +0 mV a side
alter @vip[dc] = 0.0
op
let error_mid = v(outp) - v(inp)
print error_mid
let room_mid_mti_1_6 = abs(@n.xbuf.xmti_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmti_1_6.nsg13_lv_nmos[vdss])
let room_mid_mti_2_6 = abs(@n.xbuf.xmti_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmti_2_6.nsg13_lv_nmos[vdss])
let room_mid_mip = abs(@n.xbuf.xmip.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmip.nsg13_lv_nmos[vdss])
let room_mid_min = abs(@n.xbuf.xmin.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmin.nsg13_lv_nmos[vdss])
let room_mid_mtf_1_6 = abs(@n.xbuf.xmtf_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtf_1_6.nsg13_lv_nmos[vdss])
let room_mid_mtf_2_6 = abs(@n.xbuf.xmtf_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtf_2_6.nsg13_lv_nmos[vdss])
let room_mid_mlp_1 = abs(@n.xbuf.xmlp_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmlp_1.nsg13_lv_pmos[vdss])
let room_mid_mlp_2 = abs(@n.xbuf.xmlp_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmlp_2.nsg13_lv_pmos[vdss])
let room_mid_mln_1 = abs(@n.xbuf.xmln_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmln_1.nsg13_lv_pmos[vdss])
let room_mid_mln_2 = abs(@n.xbuf.xmln_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmln_2.nsg13_lv_pmos[vdss])
let room_mid_mqtp_6 = abs(@n.xbuf.xmqtp_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqtp_6.nsg13_lv_nmos[vdss])
let room_mid_mqop = abs(@n.xbuf.xmqop.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqop.nsg13_lv_nmos[vdss])
let room_mid_mqmp = abs(@n.xbuf.xmqmp.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqmp.nsg13_lv_nmos[vdss])
let room_mid_mqtn_6 = abs(@n.xbuf.xmqtn_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqtn_6.nsg13_lv_nmos[vdss])
let room_mid_mqon = abs(@n.xbuf.xmqon.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqon.nsg13_lv_nmos[vdss])
let room_mid_mqmn = abs(@n.xbuf.xmqmn.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmqmn.nsg13_lv_nmos[vdss])
print room_mid_mti_1_6 room_mid_mti_2_6 room_mid_mip room_mid_min room_mid_mtf_1_6 room_mid_mtf_2_6 room_mid_mlp_1 room_mid_mlp_2 room_mid_mln_1 room_mid_mln_2 room_mid_mqtp_6 room_mid_mqop room_mid_mqmp room_mid_mqtn_6 room_mid_mqon room_mid_mqmn

* at vcm
alter @vip[dc] = 0
op
let supply_a = -i(vdd)
let cm = (v(outp) + v(outn)) / 2
let out_start = v(outp)
set out_start = "$&out_start"
print supply_a cm
let gm_mfp = @n.xbuf.xmfp.nsg13_lv_nmos[gm]
let id_mfp = @n.xbuf.xmfp.nsg13_lv_nmos[ids]
print gm_mfp id_mfp
let gm_mip = @n.xbuf.xmip.nsg13_lv_nmos[gm]
let id_mip = @n.xbuf.xmip.nsg13_lv_nmos[ids]
print gm_mip id_mip
let gm_mlp_1 = @n.xbuf.xmlp_1.nsg13_lv_pmos[gm]
let id_mlp_1 = @n.xbuf.xmlp_1.nsg13_lv_pmos[ids]
print gm_mlp_1 id_mlp_1

* gain and input admittance, the differential input of 1 V
ac lin 1 10 10
let gin_p = real(-i(vip) / v(inp))
let gin_n = real(-i(ein) / v(inn))
print gin_p gin_n
ac lin 1 10k 10k
let gain_10k_db = db(v(outp) - v(outn))
let cin_p = imag(-i(vip) / v(inp)) / (2 * pi * 10k)
let cin_n = imag(-i(ein) / v(inn)) / (2 * pi * 10k)
print gain_10k_db cin_p cin_n

* a 10 mV step a side into bare outputs
alter cloadp = 1e-15
alter cloadn = 1e-15
tran 1n 1.2u
meas tran out_peak max v(outp) from=0.2u to=1.2u
meas tran out_end find v(outp) at=1.2u
let bare_overshoot_pct = (out_peak - out_end) / (out_end - $out_start) * 100
print bare_overshoot_pct
.endc
.end
