{#- The OTA at one corner's tuned bias, printing each noise group's op and PSP densities, rendered by gmc_filter/noise.py. -#}
OTA noise point at {{ name }}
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
* gains of the in1p channel and Gm, 1 mV each way
dc vi1p -0.001 0.001 0.002
let gain_attenuator = (v(xo.a_in1p)[1] - v(xo.a_in1p)[0]) / 0.002
let gain_channel = (v(xo.l_in1p)[1] - v(xo.l_in1p)[0]) / 0.002
let gm = (i(vop)[1] - i(vop)[0]) / 0.004
print gain_attenuator gain_channel gm

* devices at vcm, outputs held
op
{{ device_lines }}
.endc
.end
