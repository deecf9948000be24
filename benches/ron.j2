{#- On-resistance sweep of a closed switch #}

{% macro sweep(source, node, drop, drop_v, step_v, at_name="v_peak_v") -%}
* Sweep the input across the signal range with {{ drop_v * 1000 }} mV across the switch
dc {{ source }} 0 2.5 {{ step_v }}
let ron = {{ drop_v }} / (-i({{ drop }}))
let ron_peak_ohm = vecmax(ron)
* Mask the inputs off the peak, which needs a sweep from 0 V up
let {{ at_name }} = vecmax((ron ge ron_peak_ohm) * v({{ node }}))
print ron_peak_ohm {{ at_name }}
{%- endmacro %}


{% macro sweep_refined(source, node, drop, drop_v, coarse_v, fine_v, window_v, at_name="v_peak_v") -%}
* Sweep the input across the signal range in {{ (coarse_v * 1000) | round(1) }} mV steps with {{ drop_v * 1000 }} mV across the switch
dc {{ source }} 0 2.5 {{ coarse_v }}
let ron = {{ drop_v }} / (-i({{ drop }}))
let ron_coarse_ohm = vecmax(ron)
let v_coarse_v = vecmax((ron ge ron_coarse_ohm) * v({{ node }}))

* Sweep again in {{ (fine_v * 1000) | round(1) }} mV steps within {{ (window_v * 1000) | round(1) }} mV of the coarse peak, inside the signal range
let fine_from_v = v_coarse_v - {{ window_v }}
if fine_from_v < 0
  let fine_from_v = 0
end
let fine_to_v = v_coarse_v + {{ window_v }}
if fine_to_v > 2.5
  let fine_to_v = 2.5
end
dc {{ source }} $&fine_from_v $&fine_to_v {{ fine_v }}
let ron = {{ drop_v }} / (-i({{ drop }}))
let ron_peak_ohm = vecmax(ron)
let {{ at_name }} = vecmax((ron ge ron_peak_ohm) * v({{ node }}))
print ron_peak_ohm {{ at_name }}
{%- endmacro %}
