{#- The bias cell with one OTA at one corner, rendered by gmc_filter/bias.py. -#}
{%- from "gm_tune.j2" import gm_bisection, tuned_gm -%}
Bias cell and one OTA at {{ name }}
.lib cornerMOSlv.lib {{ library }}
.temp {{ temp }}
.option tnom=27 gmin=1e-15
.include ota.spice
.include ota_bias.spice
.csparam gm_target={{ gm_target }}

* the bias cell has its own supply source, so that its current is read apart from the OTA's
vdd vdd 0 {{ vdd }}
vddb vddb 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
vtune vtune 0 0.6
iref vddb ibias {{ ibias }}
xb ibias vtune vcm itail {% for k in range(2, otas + 1) %}itail{{ k }} {% endfor %}vbp vcasn vcasp vddb vss ota_bias
{# every other tuning output enters a copy of the OTA's tail diode #}
{% for k in range(2, otas + 1) %}
{% for unit in range(1, tail.count + 1) %}
xd{{ k }}_{{ unit }} itail{{ k }} itail{{ k }} vss vss sg13_lv_nmos w={{ tail.w }}u l={{ tail.l }}u ng=1
{% endfor %}
{% endfor %}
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
{{ gm_bisection("vtune", "vt", "($low + $high) / 2", 0, vtune_max, vtune_steps, "vtune_now") -}}
{{ tuned_gm() }}
* currents and stack at the tuned vtune
op
let tuned_vtune = $vtune_now
print tuned_vtune
let bias_supply_a = -i(vddb)
let ota_supply_a = -i(vdd)
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
print bias_supply_a ota_supply_a vcasn_v vcasp_v
let ota_tail_a = {{ ota_tail }}
let tuning_a = {{ tuning }}
print ota_tail_a tuning_a
{% for mirror, current, target in mirrors %}
let current_{{ mirror }} = {{ current }}
let target_{{ mirror }} = {{ target }}
print current_{{ mirror }} target_{{ mirror }}
{% endfor %}
{% for group, path, kind in margins %}
let margin_{{ group }} = abs(@n.xo.x{{ path }}.nsg13_lv_{{ kind }}[vds]) - abs(@n.xo.x{{ path }}.nsg13_lv_{{ kind }}[vdss])
print margin_{{ group }}
{% endfor %}

* outputs free
alter rholdp = 1e9
alter rholdn = 1e9
op
let cm = (v(outp) + v(outn)) / 2
print cm
alter rholdp = 1
alter rholdn = 1

* Gm against vtune
{% for vtune in sweep %}
alter @vtune[dc] = {{ vtune }}
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm_sweep_{{ loop.index0 }} = ($plus - i(vop)) / 0.004
print gm_sweep_{{ loop.index0 }}
alter @vi1p[dc] = 0
op
let tail_sweep_{{ loop.index0 }} = {{ ota_tail }}
print tail_sweep_{{ loop.index0 }}
{% endfor %}
.endc
.end
