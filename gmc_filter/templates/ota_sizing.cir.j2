{#- One corner of the OTA's sizing, rendered by gmc_filter/ota.py. -#}
{#- The vcasp lines of a telescopic stack leave blank lines on an OTA without PMOS cascodes. -#}
{%- set vcasp_alter = "  alter @vcasp[dc] = $vcasp_now" if telescopic else "" -%}
{%- set centring -%}
* cascode gates moved to share the room between the two devices of each half of the stack
repeat {{ bias_steps }}
  alter @vcasn[dc] = $vcasn_now
{{ vcasp_alter }}
  op
  let room_pair = abs(@n.xo.x{{ pair }}.nsg13_lv_nmos[vds]) - abs(@n.xo.x{{ pair }}.nsg13_lv_nmos[vdss])
  let room_cascode = abs(@n.xo.x{{ cascode_n }}.nsg13_lv_nmos[vds]) - abs(@n.xo.x{{ cascode_n }}.nsg13_lv_nmos[vdss])
  let next = $vcasn_now + (room_cascode - room_pair) / 2
  set vcasn_now = "$&next"
{% if telescopic %}
  let room_load = abs(@n.xo.x{{ load_main }}.nsg13_lv_pmos[vds]) - abs(@n.xo.x{{ load_main }}.nsg13_lv_pmos[vdss])
  let room_cascode_p = abs(@n.xo.x{{ cascode_p }}.nsg13_lv_pmos[vds]) - abs(@n.xo.x{{ cascode_p }}.nsg13_lv_pmos[vdss])
  let next = $vcasp_now + (room_load - room_cascode_p) / 2
  set vcasp_now = "$&next"
{% else %}

{% endif %}
end
alter @vcasn[dc] = $vcasn_now
{{ vcasp_alter }}

{% endset -%}
OTA sizing at {{ name }}
.lib cornerMOSlv.lib {{ library }}
.temp {{ temp }}
.option tnom=27 gmin=1e-15
.include ota.spice
.csparam gm_target={{ gm_target }}

vdd vdd 0 {{ vdd }}
vbias vbias 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}

* ideal bench biases: the tail current, a 0.2 uA follower bias and the cascode gates
itail vbias itail {{ tail_guess }}
ibp vbp 0 {{ follower_current }}
xbp vbp vbp vbias vbias sg13_lv_pmos w={{ follower_w }}u l={{ follower_l }}u ng=1
vcasn vcasn 0 {{ vcasn }}
{{ "vcasp vcasp 0 %s" % vcasp if telescopic else "" }}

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

xo in1p in1n in2p in2n outp outn itail vbp vcasn {{ "vcasp " if telescopic else "" }}vcm vdd vss ota

.control
* every op makes a new plot, so figures that cross an op are kept as variables
set vcasn_now = {{ vcasn }}
set vcasp_now = {{ vcasp }}
alter @itail[dc] = {{ tail_guess }}

{# the biases move Gm and Gm moves the biases, so each is set in turn, and the biases last #}
{% for round in range(rounds) %}
{{ centring }}{{ tail_tuning }}{% endfor %}
{{ centring }}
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
{% for group, path, kind in margins %}
let margin_{{ group }} = abs(@n.xo.x{{ path }}.nsg13_lv_{{ kind }}[vds]) - abs(@n.xo.x{{ path }}.nsg13_lv_{{ kind }}[vdss])
let vdss_{{ group }} = abs(@n.xo.x{{ path }}.nsg13_lv_{{ kind }}[vdss])
{% endfor %}
let main_a = @n.xo.x{{ load_main }}.nsg13_lv_pmos[ids]
let trim_a = @n.xo.x{{ load_trim }}.nsg13_lv_pmos[ids]
let tail_unit_a = @n.xo.x{{ tail }}.nsg13_lv_nmos[ids]
let node_pair_gate = v(xo.l_in1p)
let node_tail = v(xo.sa)
let node_pair_drain = v(xo.xp)
print supply_a main_a trim_a tail_unit_a {% for group, _, _ in margins %}margin_{{ group }} vdss_{{ group }} {% endfor %}node_pair_gate node_tail node_pair_drain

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
dc vi1p -{{ amplitude_half }} {{ amplitude_half }} 0.005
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
{% if telescopic %}
let vcasp = $vcasp_now
print vcasp
{% else %}

{% endif %}
.endc
.end
