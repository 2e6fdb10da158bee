Bias cell and one OTA at ss_cold
.lib cornerMOSlv.lib mos_ss
.temp -40
.option tnom=27 gmin=1e-15
.include ota.spice
.include ota_bias.spice
.csparam gm_target=1.35743e-07

* the bias cell has its own supply source, so that its current is read apart from the OTA's
vdd vdd 0 1.08
vddb vddb 0 1.08
vss vss 0 0
vcm vcm 0 0.7
vtune vtune 0 0.6
iref vddb ibias 1e-07
xb ibias vtune vcm itail itail2 itail3 itail4 itail5 vbp vcasn vcasp vddb vss ota_bias
xd2_1 itail2 itail2 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd2_2 itail2 itail2 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd2_3 itail2 itail2 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd2_4 itail2 itail2 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd3_1 itail3 itail3 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd3_2 itail3 itail3 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd3_3 itail3 itail3 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd3_4 itail3 itail3 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd4_1 itail4 itail4 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd4_2 itail4 itail4 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd4_3 itail4 itail4 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd4_4 itail4 itail4 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd5_1 itail5 itail5 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd5_2 itail5 itail5 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd5_3 itail5 itail5 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
xd5_4 itail5 itail5 vss vss sg13_lv_nmos w=2.0u l=5.0u ng=1
vi1p in1p vcm dc 0
ei1n in1n vcm in1p vcm -1
vi2p in2p vcm dc 0
vi2n in2n vcm dc 0
vop hp vcm dc 0
von hn vcm dc 0
rholdp outp hp 1
rholdn outn hn 1
xo in1p in1n in2p in2n outp outn itail vbp vcasn vcasp vcm vdd vss ota

.control
* bisection on vtune for the Gm target, outputs held at vcm
set low = 0
set high = 1.2
repeat 13
  let vt = ($low + $high) / 2
  alter @vtune[dc] = vt
  alter @vi1p[dc] = 0.001
  op
  let plus = i(vop)
  set plus = "$&plus"
  alter @vi1p[dc] = -0.001
  op
  let gm = ($plus - i(vop)) / 0.004
  let vt = ($low + $high) / 2
  if gm > gm_target
    set high = "$&vt"
  else
    set low = "$&vt"
  end
end
let vt = ($low + $high) / 2
set vtune_now = "$&vt"
alter @vtune[dc] = vt
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let tuned_gm = ($plus - i(vop)) / 0.004
print tuned_gm
alter @vi1p[dc] = 0

* currents and stack at the tuned vtune
op
let tuned_vtune = $vtune_now
print tuned_vtune
let bias_supply_a = -i(vddb)
let ota_supply_a = -i(vdd)
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
print bias_supply_a ota_supply_a vcasn_v vcasp_v
let ota_tail_a = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
let tuning_a = abs(@n.xb.xmtune.nsg13_lv_nmos[ids])
print ota_tail_a tuning_a
let current_follower_bias = abs(@n.xb.xmbp.nsg13_lv_pmos[ids])
let target_follower_bias = 2 * (abs(@n.xb.xmref_6.nsg13_lv_nmos[ids]))
print current_follower_bias target_follower_bias
let current_follower_copy = abs(@n.xo.xms_in1p.nsg13_lv_pmos[ids])
let target_follower_copy = 2 * (abs(@n.xb.xmref_6.nsg13_lv_nmos[ids]))
print current_follower_copy target_follower_copy
let current_itail1 = abs(@n.xo.xmtd_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmtd_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmtd_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmtd_4.nsg13_lv_nmos[ids])
let target_itail1 = abs(@n.xb.xmtune.nsg13_lv_nmos[ids])
print current_itail1 target_itail1
let current_itail2 = abs(@n.xd2_1.nsg13_lv_nmos[ids]) + abs(@n.xd2_2.nsg13_lv_nmos[ids]) + abs(@n.xd2_3.nsg13_lv_nmos[ids]) + abs(@n.xd2_4.nsg13_lv_nmos[ids])
let target_itail2 = abs(@n.xb.xmtune.nsg13_lv_nmos[ids])
print current_itail2 target_itail2
let current_itail3 = abs(@n.xd3_1.nsg13_lv_nmos[ids]) + abs(@n.xd3_2.nsg13_lv_nmos[ids]) + abs(@n.xd3_3.nsg13_lv_nmos[ids]) + abs(@n.xd3_4.nsg13_lv_nmos[ids])
let target_itail3 = abs(@n.xb.xmtune.nsg13_lv_nmos[ids])
print current_itail3 target_itail3
let current_itail4 = abs(@n.xd4_1.nsg13_lv_nmos[ids]) + abs(@n.xd4_2.nsg13_lv_nmos[ids]) + abs(@n.xd4_3.nsg13_lv_nmos[ids]) + abs(@n.xd4_4.nsg13_lv_nmos[ids])
let target_itail4 = abs(@n.xb.xmtune.nsg13_lv_nmos[ids])
print current_itail4 target_itail4
let current_itail5 = abs(@n.xd5_1.nsg13_lv_nmos[ids]) + abs(@n.xd5_2.nsg13_lv_nmos[ids]) + abs(@n.xd5_3.nsg13_lv_nmos[ids]) + abs(@n.xd5_4.nsg13_lv_nmos[ids])
let target_itail5 = abs(@n.xb.xmtune.nsg13_lv_nmos[ids])
print current_itail5 target_itail5
let current_tail_diode = abs(@n.xb.xmtd_1.nsg13_lv_nmos[ids]) + abs(@n.xb.xmtd_2.nsg13_lv_nmos[ids]) + abs(@n.xb.xmtd_3.nsg13_lv_nmos[ids]) + abs(@n.xb.xmtd_4.nsg13_lv_nmos[ids])
let target_tail_diode = abs(@n.xb.xmtune.nsg13_lv_nmos[ids])
print current_tail_diode target_tail_diode
let current_column_n = abs(@n.xb.xmnt_1.nsg13_lv_nmos[ids]) + abs(@n.xb.xmnt_2.nsg13_lv_nmos[ids]) + abs(@n.xb.xmnt_3.nsg13_lv_nmos[ids]) + abs(@n.xb.xmnt_4.nsg13_lv_nmos[ids])
let target_column_n = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print current_column_n target_column_n
let current_column_p = abs(@n.xb.xmpt_1.nsg13_lv_nmos[ids]) + abs(@n.xb.xmpt_2.nsg13_lv_nmos[ids]) + abs(@n.xb.xmpt_3.nsg13_lv_nmos[ids]) + abs(@n.xb.xmpt_4.nsg13_lv_nmos[ids])
let target_column_p = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print current_column_p target_column_p
let current_divider_source = abs(@n.xb.xmst_1.nsg13_lv_nmos[ids]) + abs(@n.xb.xmst_2.nsg13_lv_nmos[ids])
let target_divider_source = 0.5 * (abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids]))
print current_divider_source target_divider_source
let current_amplifier_n = abs(@n.xb.xmns_6.nsg13_lv_nmos[ids])
let target_amplifier_n = abs(@n.xb.xmref_6.nsg13_lv_nmos[ids])
print current_amplifier_n target_amplifier_n
let current_amplifier_p = abs(@n.xb.xmps_6.nsg13_lv_nmos[ids])
let target_amplifier_p = abs(@n.xb.xmref_6.nsg13_lv_nmos[ids])
print current_amplifier_p target_amplifier_p
let current_shifter_1 = abs(@n.xb.xmfs1_6.nsg13_lv_nmos[ids])
let target_shifter_1 = abs(@n.xb.xmref_6.nsg13_lv_nmos[ids])
print current_shifter_1 target_shifter_1
let current_shifter_2 = abs(@n.xb.xmfs2_6.nsg13_lv_nmos[ids])
let target_shifter_2 = abs(@n.xb.xmref_6.nsg13_lv_nmos[ids])
print current_shifter_2 target_shifter_2
let margin_tail = abs(@n.xo.xmta_1.nsg13_lv_nmos[vds]) - abs(@n.xo.xmta_1.nsg13_lv_nmos[vdss])
print margin_tail
let margin_pair = abs(@n.xo.xmpa2.nsg13_lv_nmos[vds]) - abs(@n.xo.xmpa2.nsg13_lv_nmos[vdss])
print margin_pair
let margin_cascode_n = abs(@n.xo.xmcnp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmcnp.nsg13_lv_nmos[vdss])
print margin_cascode_n
let margin_cascode_p = abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vdss])
print margin_cascode_p
let margin_load_main = abs(@n.xo.xmlp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmlp_1.nsg13_lv_pmos[vdss])
print margin_load_main
let margin_load_trim = abs(@n.xo.xmkp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmkp_1.nsg13_lv_pmos[vdss])
print margin_load_trim

* outputs free
alter rholdp = 1e9
alter rholdn = 1e9
op
let cm = (v(outp) + v(outn)) / 2
print cm
alter rholdp = 1
alter rholdn = 1

* Gm against vtune
alter @vtune[dc] = 0.0
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_0 = ($plus - i(vop)) / 0.004
print gm_sweep_0
alter @vi1p[dc] = 0
op
let tail_sweep_0 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_0
alter @vtune[dc] = 0.1
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_1 = ($plus - i(vop)) / 0.004
print gm_sweep_1
alter @vi1p[dc] = 0
op
let tail_sweep_1 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_1
alter @vtune[dc] = 0.2
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_2 = ($plus - i(vop)) / 0.004
print gm_sweep_2
alter @vi1p[dc] = 0
op
let tail_sweep_2 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_2
alter @vtune[dc] = 0.3
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_3 = ($plus - i(vop)) / 0.004
print gm_sweep_3
alter @vi1p[dc] = 0
op
let tail_sweep_3 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_3
alter @vtune[dc] = 0.4
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_4 = ($plus - i(vop)) / 0.004
print gm_sweep_4
alter @vi1p[dc] = 0
op
let tail_sweep_4 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_4
alter @vtune[dc] = 0.5
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_5 = ($plus - i(vop)) / 0.004
print gm_sweep_5
alter @vi1p[dc] = 0
op
let tail_sweep_5 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_5
alter @vtune[dc] = 0.6
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_6 = ($plus - i(vop)) / 0.004
print gm_sweep_6
alter @vi1p[dc] = 0
op
let tail_sweep_6 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_6
alter @vtune[dc] = 0.7
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_7 = ($plus - i(vop)) / 0.004
print gm_sweep_7
alter @vi1p[dc] = 0
op
let tail_sweep_7 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_7
alter @vtune[dc] = 0.8
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_8 = ($plus - i(vop)) / 0.004
print gm_sweep_8
alter @vi1p[dc] = 0
op
let tail_sweep_8 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_8
alter @vtune[dc] = 0.9
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_9 = ($plus - i(vop)) / 0.004
print gm_sweep_9
alter @vi1p[dc] = 0
op
let tail_sweep_9 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_9
alter @vtune[dc] = 1.0
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_10 = ($plus - i(vop)) / 0.004
print gm_sweep_10
alter @vi1p[dc] = 0
op
let tail_sweep_10 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_10
alter @vtune[dc] = 1.1
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_11 = ($plus - i(vop)) / 0.004
print gm_sweep_11
alter @vi1p[dc] = 0
op
let tail_sweep_11 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_11
alter @vtune[dc] = 1.2
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_12 = ($plus - i(vop)) / 0.004
print gm_sweep_12
alter @vi1p[dc] = 0
op
let tail_sweep_12 = abs(@n.xo.xmta_1.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_2.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_3.nsg13_lv_nmos[ids]) + abs(@n.xo.xmta_4.nsg13_lv_nmos[ids])
print tail_sweep_12
.endc
.end
