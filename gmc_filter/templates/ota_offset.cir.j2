{#- The OTA at its tuned point at one corner, for the offset budget; rendered by gmc_filter/budgets.py. -#}
OTA offset at {{ name }}
.lib cornerMOSlv.lib {{ library }}
.temp {{ temp }}
.option tnom=27 gmin=1e-15
.include ota.spice

{{ biases }}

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
{% for role, path in devices %}
{% for quantity in quantities %}
let {{ quantity }}_{{ role }} = {{ path }}[{{ quantity }}]
{% endfor %}
print {% for quantity in quantities %}{{ quantity }}_{{ role }}{{ "" if loop.last else " " }}{% endfor %}

{% endfor %}
.endc
.end
