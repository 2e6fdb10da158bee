{#- The output buffer at one corner on an ideal bias, rendered by gmc_filter/buffer.py. -#}
Output buffer at {{ name }}
.lib cornerMOSlv.lib {{ library }}
.lib cornerCAP.lib cap_{{ cap }}
.temp {{ temp }}
.option tnom=27 gmin=1e-15
.include out_buffer.spice

vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}

* bias stand-in: 100 nA from its own supply into the reference diode
vbias vbias 0 {{ vdd }}
ibias vbias vbn {{ bias }}
{% include "reference_diode.j2" %}

* inn mirrors inp about vcm, so vip alone sets half the differential input
vip inp vcm dc 0 ac 0.5 pulse(0 {{ step }} 0.2u 1n 1n 10u 20u)
ein inn vcm inp vcm -1

cloadp outp vss {{ load }}
cloadn outn vss {{ load }}

xbuf inp inn outp outn vbn vcm vdd vss out_buffer

.control
{% for tag, level in levels %}
* {{ tag }}: {{ "%+.0f" % (level * 1e3) }} mV a side
alter @vip[dc] = {{ level }}
op
let error_{{ tag }} = v(outp) - v(inp)
print error_{{ tag }}
{% for name, kind in watched %}
let room_{{ tag }}_{{ name }} = abs(@n.xbuf.x{{ name }}.nsg13_lv_{{ kind }}[vds]) - abs(@n.xbuf.x{{ name }}.nsg13_lv_{{ kind }}[vdss])
{% endfor %}
print {% for name, _ in watched %}room_{{ tag }}_{{ name }}{{ "" if loop.last else " " }}{% endfor %}


{% endfor %}
* at vcm
alter @vip[dc] = 0
op
let supply_a = -i(vdd)
let cm = (v(outp) + v(outn)) / 2
let out_start = v(outp)
set out_start = "$&out_start"
print supply_a cm
{% for name, kind in measured %}
let gm_{{ name }} = @n.xbuf.x{{ name }}.nsg13_lv_{{ kind }}[gm]
let id_{{ name }} = @n.xbuf.x{{ name }}.nsg13_lv_{{ kind }}[ids]
print gm_{{ name }} id_{{ name }}
{% endfor %}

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

* a {{ "%g" % step_mv }} mV step a side into bare outputs
alter cloadp = {{ bare }}
alter cloadn = {{ bare }}
tran 1n 1.2u
meas tran out_peak max v(outp) from=0.2u to=1.2u
meas tran out_end find v(outp) at=1.2u
let bare_overshoot_pct = (out_peak - out_end) / (out_end - $out_start) * 100
print bare_overshoot_pct
.endc
.end
