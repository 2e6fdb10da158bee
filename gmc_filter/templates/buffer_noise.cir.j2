{#- The output buffer at one corner, printing its devices' op and PSP densities, rendered by gmc_filter/noise.py. -#}
Output buffer noise point at {{ name }}
.lib cornerMOSlv.lib {{ library }}
.lib cornerCAP.lib cap_{{ cap }}
.temp {{ temp }}
.option tnom=27 gmin=1e-15
.include out_buffer.spice

vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}

* 100 nA into the reference diode, as the bias cell gives it
vbias vbias 0 {{ vdd }}
ibias vbias vbn {{ bias }}
{{ reference }}

xbuf vcm vcm outp outn vbn vcm vdd vss out_buffer
cloadp outp vss {{ load }}
cloadn outn vss {{ load }}

.control
op
{{ device_lines }}
.endc
.end
