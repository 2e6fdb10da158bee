OTA sizing at ss_cold
.lib cornerMOSlv.lib mos_ss
.temp -40
.option tnom=27 gmin=1e-15
.include ota.spice
.csparam gm_target=1.35743e-07

vdd vdd 0 1.08
vbias vbias 0 1.08
vss vss 0 0
vcm vcm 0 0.7

* ideal bench biases: the tail current, a 0.2 uA follower bias and the cascode gates
itail vbias itail 3e-07
ibp vbp 0 2e-07
xbp vbp vbp vbias vbias sg13_lv_pmos w=1.0u l=5.0u ng=1
vcasn vcasn 0 0.55
vcasp vcasp 0 0.53

* in1n mirrors in1p about vcm, so vi1p alone sets vd1 = 2 vi1p
vi1p in1p vcm dc 0 ac 0
ei1n in1n vcm in1p vcm -1
vi2p in2p vcm dc 0
vi2n in2n vcm dc 0

* outputs held at vcm through rhold; rhold opens to let the common-mode loop set them
vop hp vcm dc 0 ac 0
von hn vcm dc 0 ac 0
rholdp outp hp 1
rholdn outn hn 1

xo in1p in1n in2p in2n outp outn itail vbp vcasn vcasp vcm vdd vss ota

.control
* every op makes a new plot, so figures that cross an op are kept as variables
set vcasn_now = 0.55
set vcasp_now = 0.53
alter @itail[dc] = 3e-07

* cascode gates moved to share the room between the two devices of each half of the stack
repeat 3
  alter @vcasn[dc] = $vcasn_now
  alter @vcasp[dc] = $vcasp_now
  op
  let room_pair = abs(@n.xo.xmpa2.nsg13_lv_nmos[vds]) - abs(@n.xo.xmpa2.nsg13_lv_nmos[vdss])
  let room_cascode = abs(@n.xo.xmcnp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmcnp.nsg13_lv_nmos[vdss])
  let next = $vcasn_now + (room_cascode - room_pair) / 2
  set vcasn_now = "$&next"
  let room_load = abs(@n.xo.xmlp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmlp_1.nsg13_lv_pmos[vdss])
  let room_cascode_p = abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vdss])
  let next = $vcasp_now + (room_load - room_cascode_p) / 2
  set vcasp_now = "$&next"
end
alter @vcasn[dc] = $vcasn_now
  alter @vcasp[dc] = $vcasp_now

* shared tuning of the OTA benches: bisection on the tail current until Gm, with the outputs held
* at vcm, meets gm_target. Every op makes a new plot, so what crosses an op is kept in variables.
alter rholdp = 1
alter rholdn = 1
set low = 20n
set high = 5u
repeat 18
  let tail = sqrt($low * $high)
  alter @itail[dc] = tail
  alter @vi1p[dc] = 0.001
  op
  let plus = i(vop)
  set plus = "$&plus"
  alter @vi1p[dc] = -0.001
  op
  let gm = ($plus - i(vop)) / 0.004
  let tail = sqrt($low * $high)
  if gm > gm_target
    set high = "$&tail"
  else
    set low = "$&tail"
  end
end
let tail = sqrt($low * $high)
set tail = "$&tail"
alter @itail[dc] = tail
alter @vi1p[dc] = 0

* the Gm at the tail found, which benches/ota_bench.py checks against the target
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let tuned_gm = ($plus - i(vop)) / 0.004
print tuned_gm
alter @vi1p[dc] = 0

* cascode gates moved to share the room between the two devices of each half of the stack
repeat 3
  alter @vcasn[dc] = $vcasn_now
  alter @vcasp[dc] = $vcasp_now
  op
  let room_pair = abs(@n.xo.xmpa2.nsg13_lv_nmos[vds]) - abs(@n.xo.xmpa2.nsg13_lv_nmos[vdss])
  let room_cascode = abs(@n.xo.xmcnp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmcnp.nsg13_lv_nmos[vdss])
  let next = $vcasn_now + (room_cascode - room_pair) / 2
  set vcasn_now = "$&next"
  let room_load = abs(@n.xo.xmlp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmlp_1.nsg13_lv_pmos[vdss])
  let room_cascode_p = abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vdss])
  let next = $vcasp_now + (room_load - room_cascode_p) / 2
  set vcasp_now = "$&next"
end
alter @vcasn[dc] = $vcasn_now
  alter @vcasp[dc] = $vcasp_now

* shared tuning of the OTA benches: bisection on the tail current until Gm, with the outputs held
* at vcm, meets gm_target. Every op makes a new plot, so what crosses an op is kept in variables.
alter rholdp = 1
alter rholdn = 1
set low = 20n
set high = 5u
repeat 18
  let tail = sqrt($low * $high)
  alter @itail[dc] = tail
  alter @vi1p[dc] = 0.001
  op
  let plus = i(vop)
  set plus = "$&plus"
  alter @vi1p[dc] = -0.001
  op
  let gm = ($plus - i(vop)) / 0.004
  let tail = sqrt($low * $high)
  if gm > gm_target
    set high = "$&tail"
  else
    set low = "$&tail"
  end
end
let tail = sqrt($low * $high)
set tail = "$&tail"
alter @itail[dc] = tail
alter @vi1p[dc] = 0

* the Gm at the tail found, which benches/ota_bench.py checks against the target
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let tuned_gm = ($plus - i(vop)) / 0.004
print tuned_gm
alter @vi1p[dc] = 0

* cascode gates moved to share the room between the two devices of each half of the stack
repeat 3
  alter @vcasn[dc] = $vcasn_now
  alter @vcasp[dc] = $vcasp_now
  op
  let room_pair = abs(@n.xo.xmpa2.nsg13_lv_nmos[vds]) - abs(@n.xo.xmpa2.nsg13_lv_nmos[vdss])
  let room_cascode = abs(@n.xo.xmcnp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmcnp.nsg13_lv_nmos[vdss])
  let next = $vcasn_now + (room_cascode - room_pair) / 2
  set vcasn_now = "$&next"
  let room_load = abs(@n.xo.xmlp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmlp_1.nsg13_lv_pmos[vdss])
  let room_cascode_p = abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vdss])
  let next = $vcasp_now + (room_load - room_cascode_p) / 2
  set vcasp_now = "$&next"
end
alter @vcasn[dc] = $vcasn_now
  alter @vcasp[dc] = $vcasp_now


* Gm again at these biases
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm = ($plus - i(vop)) / 0.004
set gm = "$&gm"
alter @vi1p[dc] = 0

* operating point with the outputs at vcm
op
let supply_a = -i(vdd)
let margin_tail = abs(@n.xo.xmta_1.nsg13_lv_nmos[vds]) - abs(@n.xo.xmta_1.nsg13_lv_nmos[vdss])
let vdss_tail = abs(@n.xo.xmta_1.nsg13_lv_nmos[vdss])
let margin_pair = abs(@n.xo.xmpa2.nsg13_lv_nmos[vds]) - abs(@n.xo.xmpa2.nsg13_lv_nmos[vdss])
let vdss_pair = abs(@n.xo.xmpa2.nsg13_lv_nmos[vdss])
let margin_cascode_n = abs(@n.xo.xmcnp.nsg13_lv_nmos[vds]) - abs(@n.xo.xmcnp.nsg13_lv_nmos[vdss])
let vdss_cascode_n = abs(@n.xo.xmcnp.nsg13_lv_nmos[vdss])
let margin_cascode_p = abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vdss])
let vdss_cascode_p = abs(@n.xo.xmcpp_1.nsg13_lv_pmos[vdss])
let margin_load_main = abs(@n.xo.xmlp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmlp_1.nsg13_lv_pmos[vdss])
let vdss_load_main = abs(@n.xo.xmlp_1.nsg13_lv_pmos[vdss])
let margin_load_trim = abs(@n.xo.xmkp_1.nsg13_lv_pmos[vds]) - abs(@n.xo.xmkp_1.nsg13_lv_pmos[vdss])
let vdss_load_trim = abs(@n.xo.xmkp_1.nsg13_lv_pmos[vdss])
let main_a = @n.xo.xmlp_1.nsg13_lv_pmos[ids]
let trim_a = @n.xo.xmkp_1.nsg13_lv_pmos[ids]
let tail_unit_a = @n.xo.xmta_1.nsg13_lv_nmos[ids]
let node_pair_gate = v(xo.l_in1p)
let node_tail = v(xo.sa)
let node_pair_drain = v(xo.xp)
print supply_a main_a trim_a tail_unit_a margin_tail vdss_tail margin_pair vdss_pair margin_cascode_n vdss_cascode_n margin_cascode_p vdss_cascode_p margin_load_main vdss_load_main margin_load_trim vdss_load_trim node_pair_gate node_tail node_pair_drain

* output conductance of one side, from 1 mV each way on the two outputs
alter @vop[dc] = 0.001
alter @von[dc] = -0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vop[dc] = -0.001
alter @von[dc] = 0.001
op
let gout = abs($plus - i(vop)) / 0.002
print gout
alter @vop[dc] = 0
alter @von[dc] = 0

* input conductance of the in1p channel, from 10 mV each way
alter @vi1p[dc] = 0.01
op
let plus = i(vi1p)
set plus = "$&plus"
alter @vi1p[dc] = -0.01
op
let gin = abs($plus - i(vi1p)) / 0.02
print gin
alter @vi1p[dc] = 0

* capacitances at 10 kHz
alter @vi1p[acmag] = 1
ac lin 1 10k 10k
let cin = abs(imag(i(vi1p))) / (2 * pi * 10k)
print cin
alter @vi1p[acmag] = 0
alter @vop[acmag] = 1
alter @von[acmag] = -1
ac lin 1 10k 10k
let cout = abs(imag(i(vop))) / (2 * pi * 10k)
print cout
alter @vop[acmag] = 0
alter @von[acmag] = 0

* transfer from vd1 of -0.2 to 0.2 V, outputs held
dc vi1p -0.1 0.1 0.005
wrdata transfer.txt i(vop)

* outputs free
alter rholdp = 1e9
alter rholdn = 1e9
op
let cm = (v(outp) + v(outn)) / 2
print cm
let tuned_tail = $tail
print tuned_tail
let tuned_gm = $gm
print tuned_gm
let vcasn = $vcasn_now
print vcasn
let vcasp = $vcasp_now
print vcasp
.endc
.end
