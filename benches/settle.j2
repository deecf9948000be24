{#- Settling time of a differential output after a phase edge #}

{% macro at(case, name, time) -%}
* {{ name }}: the output at {{ time }}, interpolated between its two points, since meas rounds to seven digits
let {{ case }}_{{ name }}_i = vecmax((time le {{ time }}) * {{ case }}_index)
let {{ case }}_{{ name }}_j = {{ case }}_{{ name }}_i + 1
let {{ case }}_{{ name }} = {{ case }}_output[{{ case }}_{{ name }}_i] + ({{ case }}_output[{{ case }}_{{ name }}_j] - {{ case }}_output[{{ case }}_{{ name }}_i]) * ({{ time }} - time[{{ case }}_{{ name }}_i]) / (time[{{ case }}_{{ name }}_j] - time[{{ case }}_{{ name }}_i])
{%- endmacro %}

{% macro measure(case, plus, minus, clock, edge_ns, hold_ns, tail_ns) -%}
* {{ case }}: the last time v({{ plus }}, {{ minus }}) leaves 2^-16 of the step around its value {{ hold_ns }} ns after the edge
let {{ case }}_output = v({{ plus }}) - v({{ minus }})
let {{ case }}_index = vector(length(time))
let {{ case }}_half = vecmax(v({{ clock }})) / 2
meas tran {{ case }}_edge_s when v({{ clock }}) = $&{{ case }}_half rise=1
{{ at(case, "start_v", (edge_ns - 1) ~ "n") }}
{{ at(case, "final_v", "(" ~ case ~ "_edge_s + " ~ hold_ns ~ "n)") }}
let {{ case }}_step_v = abs({{ case }}_final_v - {{ case }}_start_v) / 2
print {{ case }}_step_v
if {{ case }}_step_v < 0.01
  echo Error: the {{ case }} case stepped by less than 10 mV and has nothing to settle
end

* Find the last point outside the band, then interpolate the crossing towards the next
let {{ case }}_band_v = max(2 * {{ case }}_step_v / 65536, 1e-15)
let {{ case }}_error = abs({{ case }}_output - {{ case }}_final_v) - {{ case }}_band_v
let {{ case }}_inside = time le ({{ case }}_edge_s + {{ hold_ns }}n)
let {{ case }}_last = vecmax(({{ case }}_error gt 0) * {{ case }}_inside * {{ case }}_index)
if {{ case }}_last < 1
  echo Error: the {{ case }} output never left the band and the step was not recorded
end
let {{ case }}_next = {{ case }}_last + 1
let {{ case }}_e1 = {{ case }}_error[{{ case }}_last]
let {{ case }}_e2 = {{ case }}_error[{{ case }}_next]
let {{ case }}_t1 = time[{{ case }}_last]
let {{ case }}_t2 = time[{{ case }}_next]
let {{ case }}_cross = {{ case }}_t1 + ({{ case }}_t2 - {{ case }}_t1) * {{ case }}_e1 / max({{ case }}_e1 - {{ case }}_e2, 1e-30)
let {{ case }}_settle_ns = 1e9 * ({{ case }}_cross - {{ case }}_edge_s)
print {{ case }}_settle_ns
set {{ case }}_settle = $&{{ case }}_settle_ns
if {{ case }}_settle_ns > {{ hold_ns - tail_ns }}
  echo Error: the {{ case }} output still leaves the band within {{ tail_ns }} ns of its end value and never settled
end
{%- endmacro %}


{% macro worst(cases) -%}
* The larger settling time, from the runs' saved values as each run has a plot of its own
{%- set ns = namespace(expression="$" ~ cases[0] ~ "_settle") %}
{%- for case in cases[1:] %}
{%- set ns.expression = "max(" ~ ns.expression ~ ", $" ~ case ~ "_settle)" %}
{%- endfor %}
let t_settle_ns = {{ ns.expression }}
print t_settle_ns
{%- endmacro %}
