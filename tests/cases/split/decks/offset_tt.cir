OTA offset at tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.option tnom=27 gmin=1e-15
.include ota.spice

vdd vdd 0 1.2
vbias vbias 0 1.2
vss vss 0 0
vcm vcm 0 0.7

* the tuned tail and cascode gates, and the sizing's follower bias
itail vbias itail 1.9204e-07
ibp vbp 0 2e-07
xbp vbp vbp vbias vbias sg13_lv_pmos w=1.0u l=5.0u ng=1
vcasn vcasn 0 0.727642
vcasp vcasp 0 0.627056

vi1p in1p vcm dc 0
ei1n in1n vcm in1p vcm -1
vi2p in2p vcm dc 0
vi2n in2n vcm dc 0
vop outp vcm dc 0
von outn vcm dc 0
xo in1p in1n in2p in2n outp outn itail vbp vcasn vcasp vcm vdd vss ota

.control
* gains of the in1p channel and Gm from a two-point sweep of 1 mV each way, which keeps every digit in one plot
dc vi1p -0.001 0.001 0.002
let gain_attenuator = (v(xo.a_in1p)[1] - v(xo.a_in1p)[0]) / 0.002
let gain_channel = (v(xo.l_in1p)[1] - v(xo.l_in1p)[0]) / 0.002
let gm = (i(vop)[1] - i(vop)[0]) / 0.004
print gain_attenuator gain_channel gm

* devices at vcm, outputs held
op
let node_a = v(xo.a_in1p)
let node_l = v(xo.l_in1p)
let node_vbp = v(vbp)
let systematic_a = (i(vop) - i(von)) / 2
print node_a node_l node_vbp systematic_a
let gm_source = @n.xo.xma1_in1p.nsg13_lv_nmos[gm]
let gmb_source = @n.xo.xma1_in1p.nsg13_lv_nmos[gmb]
let gds_source = @n.xo.xma1_in1p.nsg13_lv_nmos[gds]
let ids_source = @n.xo.xma1_in1p.nsg13_lv_nmos[ids]
print gm_source gmb_source gds_source ids_source
let gm_triode = @n.xo.xma2_in1p.nsg13_lv_nmos[gm]
let gmb_triode = @n.xo.xma2_in1p.nsg13_lv_nmos[gmb]
let gds_triode = @n.xo.xma2_in1p.nsg13_lv_nmos[gds]
let ids_triode = @n.xo.xma2_in1p.nsg13_lv_nmos[ids]
print gm_triode gmb_triode gds_triode ids_triode
let gm_follower = @n.xo.xmf_in1p.nsg13_lv_pmos[gm]
let gmb_follower = @n.xo.xmf_in1p.nsg13_lv_pmos[gmb]
let gds_follower = @n.xo.xmf_in1p.nsg13_lv_pmos[gds]
let ids_follower = @n.xo.xmf_in1p.nsg13_lv_pmos[ids]
print gm_follower gmb_follower gds_follower ids_follower
let gm_current_source = @n.xo.xms_in1p.nsg13_lv_pmos[gm]
let gmb_current_source = @n.xo.xms_in1p.nsg13_lv_pmos[gmb]
let gds_current_source = @n.xo.xms_in1p.nsg13_lv_pmos[gds]
let ids_current_source = @n.xo.xms_in1p.nsg13_lv_pmos[ids]
print gm_current_source gmb_current_source gds_current_source ids_current_source
let gm_pair = @n.xo.xmpa2.nsg13_lv_nmos[gm]
let gmb_pair = @n.xo.xmpa2.nsg13_lv_nmos[gmb]
let gds_pair = @n.xo.xmpa2.nsg13_lv_nmos[gds]
let ids_pair = @n.xo.xmpa2.nsg13_lv_nmos[ids]
print gm_pair gmb_pair gds_pair ids_pair
let gm_load = @n.xo.xmlp_1.nsg13_lv_pmos[gm]
let gmb_load = @n.xo.xmlp_1.nsg13_lv_pmos[gmb]
let gds_load = @n.xo.xmlp_1.nsg13_lv_pmos[gds]
let ids_load = @n.xo.xmlp_1.nsg13_lv_pmos[ids]
print gm_load gmb_load gds_load ids_load
let gm_trim = @n.xo.xmkp_1.nsg13_lv_pmos[gm]
let gmb_trim = @n.xo.xmkp_1.nsg13_lv_pmos[gmb]
let gds_trim = @n.xo.xmkp_1.nsg13_lv_pmos[gds]
let ids_trim = @n.xo.xmkp_1.nsg13_lv_pmos[ids]
print gm_trim gmb_trim gds_trim ids_trim
.endc
.end
