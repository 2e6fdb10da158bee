{#- Bisection of one bias of the OTA until its Gm meets gm_target, with the outputs held at vcm. -#}
{#- Every op makes a new plot, so the bounds and the first half of each Gm are kept as strings. -#}
{%- macro gm_bisection(source, point, middle, low, high, steps, kept) -%}
set low = {{ low }}
set high = {{ high }}
repeat {{ steps }}
  let {{ point }} = {{ middle }}
  alter @{{ source }}[dc] = {{ point }}
  alter @vi1p[dc] = 0.001
  op
  let plus = i(vop)
  set plus = "$&plus"
  alter @vi1p[dc] = -0.001
  op
  let gm = ($plus - i(vop)) / 0.004
  let {{ point }} = {{ middle }}
  if gm > gm_target
    set high = "$&{{ point }}"
  else
    set low = "$&{{ point }}"
  end
end
let {{ point }} = {{ middle }}
set {{ kept }} = "$&{{ point }}"
alter @{{ source }}[dc] = {{ point }}
{% endmacro -%}

{%- macro tuned_gm() -%}
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let tuned_gm = ($plus - i(vop)) / 0.004
print tuned_gm
alter @vi1p[dc] = 0
{% endmacro -%}
