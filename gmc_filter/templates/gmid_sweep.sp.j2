{#- One device at every length side by side on a shared gate and drain, rendered by gmc_filter/gmid.py. -#}
gm/ID sweep of {{ model }} at {{ corner }}
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ "%g" % temp }}
{% for length in lengths %}
XM{{ loop.index }} d g 0 0 {{ model }} w={{ "%g" % width }}u l={{ "%g" % length }}u
{% endfor %}
Vd d 0 {{ "%g" % vd }}
Vg g 0 0
.control
save {{ vectors }}
dc Vg 0 {{ "%g" % vg_end }} {{ "%g" % vg_step }}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt {{ vectors }}
.endc
.end
