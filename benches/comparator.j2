{#- Comparator decision delay, clock to the later of D and DB #}

{% macro delay(clock, d, db, half, first_ns, period_ns, settle_ns) -%}
* Delay from the second and third clock edges to the later of D and DB at half the supply, each output
* taken at its last crossing toward the decision within {{ settle_ns }} ns of the edge, so that an output that dips
* and recovers is read where it finally settles. A period whose outputs never cross leaves its measure empty,
* and one that ends the wrong way prints an error; either fails the run.
{%- for case, cycle, d_edge, db_edge in (("rise", 1, "rise", "fall"), ("fall", 2, "fall", "rise")) %}
{%- set start = first_ns + cycle * period_ns %}
{%- set from_ns = "%.4f" % (start - 1) %}
{%- set to_ns = "%.4f" % (start + settle_ns) %}
meas tran clock_{{ case }} when v({{ clock }})={{ half }} rise=1 from={{ from_ns }}n to={{ to_ns }}n
meas tran {{ d }}_{{ case }} when v({{ d }})={{ half }} {{ d_edge }}=last from={{ from_ns }}n to={{ to_ns }}n
meas tran {{ db }}_{{ case }} when v({{ db }})={{ half }} {{ db_edge }}=last from={{ from_ns }}n to={{ to_ns }}n
meas tran {{ d }}_{{ case }}_end find v({{ d }}) at={{ to_ns }}n
meas tran {{ db }}_{{ case }}_end find v({{ db }}) at={{ to_ns }}n
if ({{ d }}_{{ case }}_end {{ "lt" if d_edge == "rise" else "gt" }} {{ half }}) or ({{ db }}_{{ case }}_end {{ "lt" if db_edge == "rise" else "gt" }} {{ half }})
  echo Error: the outputs did not end the way the {{ case }} period decides, {{ settle_ns }} ns after its clock edge
end
let delay_{{ case }}_ns = 1e9 * (max({{ d }}_{{ case }}, {{ db }}_{{ case }}) - clock_{{ case }})
{%- endfor %}
let delay_ns = max(delay_rise_ns, delay_fall_ns)
print delay_rise_ns delay_fall_ns delay_ns
{%- endmacro %}
