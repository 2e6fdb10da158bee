Output buffer at ff_cold
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp -40
.option tnom=27 gmin=1e-15
.include out_buffer.spice

vdd vdd 0 1.32
vss vss 0 0
vcm vcm 0 0.7

* bias stand-in: 100 nA from its own supply into the reference diode
vbias vbias 0 1.32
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

cloadp outp vss 4.5e-13
cloadn outn vss 4.5e-13

xbuf inp inn outp outn vbn vcm vdd vss out_buffer

.control
* low: -100 mV a side
alter @vip[dc] = -0.1
op
let error_low = v(outp) - v(inp)
print error_low
let room_low_mtp_1_6 = abs(@n.xbuf.xmtp_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtp_1_6.nsg13_lv_nmos[vdss])
let room_low_mtp_2_6 = abs(@n.xbuf.xmtp_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtp_2_6.nsg13_lv_nmos[vdss])
let room_low_mip = abs(@n.xbuf.xmip.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmip.nsg13_lv_nmos[vdss])
let room_low_mfp = abs(@n.xbuf.xmfp.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmfp.nsg13_lv_nmos[vdss])
let room_low_mmp = abs(@n.xbuf.xmmp.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmmp.nsg13_lv_pmos[vdss])
let room_low_mop_1 = abs(@n.xbuf.xmop_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmop_1.nsg13_lv_pmos[vdss])
let room_low_mop_2 = abs(@n.xbuf.xmop_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmop_2.nsg13_lv_pmos[vdss])
let room_low_msp_1_6 = abs(@n.xbuf.xmsp_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_1_6.nsg13_lv_nmos[vdss])
let room_low_msp_2_6 = abs(@n.xbuf.xmsp_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_2_6.nsg13_lv_nmos[vdss])
let room_low_msp_3_6 = abs(@n.xbuf.xmsp_3_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_3_6.nsg13_lv_nmos[vdss])
let room_low_msp_4_6 = abs(@n.xbuf.xmsp_4_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_4_6.nsg13_lv_nmos[vdss])
let room_low_msp_5_6 = abs(@n.xbuf.xmsp_5_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_5_6.nsg13_lv_nmos[vdss])
let room_low_msp_6_6 = abs(@n.xbuf.xmsp_6_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_6_6.nsg13_lv_nmos[vdss])
let room_low_mtn_1_6 = abs(@n.xbuf.xmtn_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtn_1_6.nsg13_lv_nmos[vdss])
let room_low_mtn_2_6 = abs(@n.xbuf.xmtn_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtn_2_6.nsg13_lv_nmos[vdss])
let room_low_min = abs(@n.xbuf.xmin.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmin.nsg13_lv_nmos[vdss])
let room_low_mfn = abs(@n.xbuf.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmfn.nsg13_lv_nmos[vdss])
let room_low_mmn = abs(@n.xbuf.xmmn.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmmn.nsg13_lv_pmos[vdss])
let room_low_mon_1 = abs(@n.xbuf.xmon_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmon_1.nsg13_lv_pmos[vdss])
let room_low_mon_2 = abs(@n.xbuf.xmon_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmon_2.nsg13_lv_pmos[vdss])
let room_low_msn_1_6 = abs(@n.xbuf.xmsn_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_1_6.nsg13_lv_nmos[vdss])
let room_low_msn_2_6 = abs(@n.xbuf.xmsn_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_2_6.nsg13_lv_nmos[vdss])
let room_low_msn_3_6 = abs(@n.xbuf.xmsn_3_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_3_6.nsg13_lv_nmos[vdss])
let room_low_msn_4_6 = abs(@n.xbuf.xmsn_4_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_4_6.nsg13_lv_nmos[vdss])
let room_low_msn_5_6 = abs(@n.xbuf.xmsn_5_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_5_6.nsg13_lv_nmos[vdss])
let room_low_msn_6_6 = abs(@n.xbuf.xmsn_6_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_6_6.nsg13_lv_nmos[vdss])
print room_low_mtp_1_6 room_low_mtp_2_6 room_low_mip room_low_mfp room_low_mmp room_low_mop_1 room_low_mop_2 room_low_msp_1_6 room_low_msp_2_6 room_low_msp_3_6 room_low_msp_4_6 room_low_msp_5_6 room_low_msp_6_6 room_low_mtn_1_6 room_low_mtn_2_6 room_low_min room_low_mfn room_low_mmn room_low_mon_1 room_low_mon_2 room_low_msn_1_6 room_low_msn_2_6 room_low_msn_3_6 room_low_msn_4_6 room_low_msn_5_6 room_low_msn_6_6

* high: +100 mV a side
alter @vip[dc] = 0.1
op
let error_high = v(outp) - v(inp)
print error_high
let room_high_mtp_1_6 = abs(@n.xbuf.xmtp_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtp_1_6.nsg13_lv_nmos[vdss])
let room_high_mtp_2_6 = abs(@n.xbuf.xmtp_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtp_2_6.nsg13_lv_nmos[vdss])
let room_high_mip = abs(@n.xbuf.xmip.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmip.nsg13_lv_nmos[vdss])
let room_high_mfp = abs(@n.xbuf.xmfp.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmfp.nsg13_lv_nmos[vdss])
let room_high_mmp = abs(@n.xbuf.xmmp.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmmp.nsg13_lv_pmos[vdss])
let room_high_mop_1 = abs(@n.xbuf.xmop_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmop_1.nsg13_lv_pmos[vdss])
let room_high_mop_2 = abs(@n.xbuf.xmop_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmop_2.nsg13_lv_pmos[vdss])
let room_high_msp_1_6 = abs(@n.xbuf.xmsp_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_1_6.nsg13_lv_nmos[vdss])
let room_high_msp_2_6 = abs(@n.xbuf.xmsp_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_2_6.nsg13_lv_nmos[vdss])
let room_high_msp_3_6 = abs(@n.xbuf.xmsp_3_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_3_6.nsg13_lv_nmos[vdss])
let room_high_msp_4_6 = abs(@n.xbuf.xmsp_4_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_4_6.nsg13_lv_nmos[vdss])
let room_high_msp_5_6 = abs(@n.xbuf.xmsp_5_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_5_6.nsg13_lv_nmos[vdss])
let room_high_msp_6_6 = abs(@n.xbuf.xmsp_6_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_6_6.nsg13_lv_nmos[vdss])
let room_high_mtn_1_6 = abs(@n.xbuf.xmtn_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtn_1_6.nsg13_lv_nmos[vdss])
let room_high_mtn_2_6 = abs(@n.xbuf.xmtn_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtn_2_6.nsg13_lv_nmos[vdss])
let room_high_min = abs(@n.xbuf.xmin.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmin.nsg13_lv_nmos[vdss])
let room_high_mfn = abs(@n.xbuf.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmfn.nsg13_lv_nmos[vdss])
let room_high_mmn = abs(@n.xbuf.xmmn.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmmn.nsg13_lv_pmos[vdss])
let room_high_mon_1 = abs(@n.xbuf.xmon_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmon_1.nsg13_lv_pmos[vdss])
let room_high_mon_2 = abs(@n.xbuf.xmon_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmon_2.nsg13_lv_pmos[vdss])
let room_high_msn_1_6 = abs(@n.xbuf.xmsn_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_1_6.nsg13_lv_nmos[vdss])
let room_high_msn_2_6 = abs(@n.xbuf.xmsn_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_2_6.nsg13_lv_nmos[vdss])
let room_high_msn_3_6 = abs(@n.xbuf.xmsn_3_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_3_6.nsg13_lv_nmos[vdss])
let room_high_msn_4_6 = abs(@n.xbuf.xmsn_4_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_4_6.nsg13_lv_nmos[vdss])
let room_high_msn_5_6 = abs(@n.xbuf.xmsn_5_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_5_6.nsg13_lv_nmos[vdss])
let room_high_msn_6_6 = abs(@n.xbuf.xmsn_6_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_6_6.nsg13_lv_nmos[vdss])
print room_high_mtp_1_6 room_high_mtp_2_6 room_high_mip room_high_mfp room_high_mmp room_high_mop_1 room_high_mop_2 room_high_msp_1_6 room_high_msp_2_6 room_high_msp_3_6 room_high_msp_4_6 room_high_msp_5_6 room_high_msp_6_6 room_high_mtn_1_6 room_high_mtn_2_6 room_high_min room_high_mfn room_high_mmn room_high_mon_1 room_high_mon_2 room_high_msn_1_6 room_high_msn_2_6 room_high_msn_3_6 room_high_msn_4_6 room_high_msn_5_6 room_high_msn_6_6

* mid: +0 mV a side
alter @vip[dc] = 0.0
op
let error_mid = v(outp) - v(inp)
print error_mid
let room_mid_mtp_1_6 = abs(@n.xbuf.xmtp_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtp_1_6.nsg13_lv_nmos[vdss])
let room_mid_mtp_2_6 = abs(@n.xbuf.xmtp_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtp_2_6.nsg13_lv_nmos[vdss])
let room_mid_mip = abs(@n.xbuf.xmip.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmip.nsg13_lv_nmos[vdss])
let room_mid_mfp = abs(@n.xbuf.xmfp.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmfp.nsg13_lv_nmos[vdss])
let room_mid_mmp = abs(@n.xbuf.xmmp.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmmp.nsg13_lv_pmos[vdss])
let room_mid_mop_1 = abs(@n.xbuf.xmop_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmop_1.nsg13_lv_pmos[vdss])
let room_mid_mop_2 = abs(@n.xbuf.xmop_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmop_2.nsg13_lv_pmos[vdss])
let room_mid_msp_1_6 = abs(@n.xbuf.xmsp_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_1_6.nsg13_lv_nmos[vdss])
let room_mid_msp_2_6 = abs(@n.xbuf.xmsp_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_2_6.nsg13_lv_nmos[vdss])
let room_mid_msp_3_6 = abs(@n.xbuf.xmsp_3_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_3_6.nsg13_lv_nmos[vdss])
let room_mid_msp_4_6 = abs(@n.xbuf.xmsp_4_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_4_6.nsg13_lv_nmos[vdss])
let room_mid_msp_5_6 = abs(@n.xbuf.xmsp_5_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_5_6.nsg13_lv_nmos[vdss])
let room_mid_msp_6_6 = abs(@n.xbuf.xmsp_6_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsp_6_6.nsg13_lv_nmos[vdss])
let room_mid_mtn_1_6 = abs(@n.xbuf.xmtn_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtn_1_6.nsg13_lv_nmos[vdss])
let room_mid_mtn_2_6 = abs(@n.xbuf.xmtn_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmtn_2_6.nsg13_lv_nmos[vdss])
let room_mid_min = abs(@n.xbuf.xmin.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmin.nsg13_lv_nmos[vdss])
let room_mid_mfn = abs(@n.xbuf.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmfn.nsg13_lv_nmos[vdss])
let room_mid_mmn = abs(@n.xbuf.xmmn.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmmn.nsg13_lv_pmos[vdss])
let room_mid_mon_1 = abs(@n.xbuf.xmon_1.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmon_1.nsg13_lv_pmos[vdss])
let room_mid_mon_2 = abs(@n.xbuf.xmon_2.nsg13_lv_pmos[vds]) - abs(@n.xbuf.xmon_2.nsg13_lv_pmos[vdss])
let room_mid_msn_1_6 = abs(@n.xbuf.xmsn_1_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_1_6.nsg13_lv_nmos[vdss])
let room_mid_msn_2_6 = abs(@n.xbuf.xmsn_2_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_2_6.nsg13_lv_nmos[vdss])
let room_mid_msn_3_6 = abs(@n.xbuf.xmsn_3_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_3_6.nsg13_lv_nmos[vdss])
let room_mid_msn_4_6 = abs(@n.xbuf.xmsn_4_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_4_6.nsg13_lv_nmos[vdss])
let room_mid_msn_5_6 = abs(@n.xbuf.xmsn_5_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_5_6.nsg13_lv_nmos[vdss])
let room_mid_msn_6_6 = abs(@n.xbuf.xmsn_6_6.nsg13_lv_nmos[vds]) - abs(@n.xbuf.xmsn_6_6.nsg13_lv_nmos[vdss])
print room_mid_mtp_1_6 room_mid_mtp_2_6 room_mid_mip room_mid_mfp room_mid_mmp room_mid_mop_1 room_mid_mop_2 room_mid_msp_1_6 room_mid_msp_2_6 room_mid_msp_3_6 room_mid_msp_4_6 room_mid_msp_5_6 room_mid_msp_6_6 room_mid_mtn_1_6 room_mid_mtn_2_6 room_mid_min room_mid_mfn room_mid_mmn room_mid_mon_1 room_mid_mon_2 room_mid_msn_1_6 room_mid_msn_2_6 room_mid_msn_3_6 room_mid_msn_4_6 room_mid_msn_5_6 room_mid_msn_6_6

* at vcm
alter @vip[dc] = 0
op
let supply_a = -i(vdd)
let cm = (v(outp) + v(outn)) / 2
let out_start = v(outp)
set out_start = "$&out_start"
print supply_a cm
let gm_mdp = @n.xbuf.xmdp.nsg13_lv_pmos[gm]
let id_mdp = @n.xbuf.xmdp.nsg13_lv_pmos[ids]
print gm_mdp id_mdp
let gm_mip = @n.xbuf.xmip.nsg13_lv_nmos[gm]
let id_mip = @n.xbuf.xmip.nsg13_lv_nmos[ids]
print gm_mip id_mip
let gm_mop_1 = @n.xbuf.xmop_1.nsg13_lv_pmos[gm]
let id_mop_1 = @n.xbuf.xmop_1.nsg13_lv_pmos[ids]
print gm_mop_1 id_mop_1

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
