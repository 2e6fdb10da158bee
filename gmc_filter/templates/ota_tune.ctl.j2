{#- The OTA's tail search, for the sizing deck and the OTA benches. -#}
{%- from "gm_tune.j2" import gm_bisection, tuned_gm -%}
* shared tuning of the OTA benches: bisection on the tail current until Gm, with the outputs held
* at vcm, meets gm_target. Every op makes a new plot, so what crosses an op is kept in variables.
alter rholdp = 1
alter rholdn = 1
{{ gm_bisection("itail", "tail", "sqrt($low * $high)", "20n", "5u", 18, "tail") -}}
alter @vi1p[dc] = 0

* the Gm at the tail found, which benches/ota_bench.py checks against the target
{{ tuned_gm() -}}
