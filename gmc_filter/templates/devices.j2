{#- A device is `count` equal units in parallel, each `series` fingers of w/l in series. -#}
{%- macro mos(name, drain, gate, source, body, kind, device) -%}
{%- set series = device.series | default(1) -%}
{%- set count = device.count | default(1) -%}
{%- for unit in range(count) -%}
{%- set unit_name = name if count == 1 else name ~ '_' ~ (unit + 1) -%}
{%- for segment in range(series) -%}
{%- set inner = unit_name ~ '_s' -%}
X{{ unit_name }}{{ '' if series == 1 else '_' ~ (segment + 1) }} {{ drain if loop.last else inner ~ (segment + 1) }} {{ gate }} {{ source if loop.first else inner ~ segment }} {{ body }} sg13_lv_{{ kind }} w={{ device.w }}u l={{ device.l }}u ng=1
{% endfor -%}
{%- endfor -%}
{%- endmacro -%}
