{#- The bias cell's reference diode, fingers in series from vss, which stands in for the bias cell on a bench. -#}
{% for finger in range(1, reference.series + 1) %}
xref_{{ finger }} {{ "vbn" if loop.last else "ref_%d" % finger }} vbn {{ "vss" if loop.first else "ref_%d" % (finger - 1) }} vss sg13_lv_nmos w={{ reference.w }}u l={{ reference.l }}u ng=1
{% endfor %}
