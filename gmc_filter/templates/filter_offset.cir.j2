{#- The whole filter with its inputs at vcm, one seed of the kit's mismatch or none; rendered by gmc_filter/budgets.py. -#}
{%- set mismatch = "_mismatch" if seed else "" -%}
Filter output offset at {{ name }}, {{ "seed %s" % seed if seed else "no mismatch" }}
.lib cornerMOSlv.lib {{ library }}{{ mismatch }}
.lib cornerCAP.lib cap_{{ cap }}{{ mismatch }}
{{ ".option seed=%s" % seed if seed else "" }}
.temp {{ temp }}
.option tnom=27 gmin=1e-15
.include gmc_filter.spice
{{ ".include %s" % start if start else "" }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
vtune vtune 0 {{ vtune }}
iref vdd ibias {{ ibias }}
xf vcm vcm voutp voutn vtune vcm ibias vdd vss gmc_filter
cloadp voutp vss {{ load }}
cloadn voutn vss {{ load }}

.control
op
let offset = v(voutp) - v(voutn)
print offset
wrnodev start.ic
.endc
.end
