{#- Comparator decision delay, clock to the later of D and DB #}

{% macro delay(clock, d, db, half, period_ns) -%}
* Delay from the clock edge of the second and third periods to the later of D and DB at half the supply.
* A period whose outputs never cross leaves its measure empty, and the run fails at the max below.
{%- for case, cycle, d_edge, db_edge in (("rise", 1, "rise", "fall"), ("fall", 2, "fall", "rise")) %}
{%- set start = "%.4f" % (cycle * period_ns) %}
meas tran delay_{{ case }}_d trig v({{ clock }}) val={{ half }} td={{ start }}n rise=1 targ v({{ d }}) val={{ half }} td={{ start }}n {{ d_edge }}=1
meas tran delay_{{ case }}_db trig v({{ clock }}) val={{ half }} td={{ start }}n rise=1 targ v({{ db }}) val={{ half }} td={{ start }}n {{ db_edge }}=1
{%- endfor %}
let delay_rise_ns = 1e9 * max(delay_rise_d, delay_rise_db)
let delay_fall_ns = 1e9 * max(delay_fall_d, delay_fall_db)
let delay_ns = max(delay_rise_ns, delay_fall_ns)
print delay_rise_ns delay_fall_ns delay_ns
{%- endmacro %}
