{#- Copies of one part of the OTA, each with its own draw of the kit's mismatch; rendered by gmc_filter/budgets.py. -#}
{%- from "devices.j2" import mos -%}
{{ title }} at {{ name }}, {{ copies }} copies
.lib cornerMOSlv.lib {{ library }}_mismatch
.option seed={{ seed }}
.temp {{ temp }}
.option tnom=27 gmin=1e-15

vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for source, node, value in sources %}
{{ source }} {{ node }} 0 {{ "%.9g" % value }}
{% endfor %}

{% for name, drain, gate, source, body, kind, spec in devices %}
{{ mos(name, drain, gate, source, body, kind, spec) -}}
{% endfor %}

.control
op
{% for copy in range(1, copies + 1) %}
let sample_{{ copy }} = v(out_{{ copy }})
print sample_{{ copy }}
{% endfor %}
.endc
.end
