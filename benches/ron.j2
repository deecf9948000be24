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
