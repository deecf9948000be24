Tekal settle replay: recorded integrator outputs through the settle bench's measurement
{%- import "settle.j2" as settle %}
{%- set edge_ns = 22 %}
{%- set hold_ns = 400 %}
{%- set tail_ns = 40 %}

* Recorded outputs and clock, one node set per case
{%- for path in cases.values() | unique %}
.include "{{ path }}"
{%- endfor %}
{%- for case, path in cases.items() %}
X{{ case }} {{ case }}_outp {{ case }}_outn {{ case }}_p2 {{ path.stem }}
{%- endfor %}

.options reltol=1e-6
.control
tran 10p {{ edge_ns + hold_ns + 1 }}n 0 50p
{%- for case in cases %}
{{ settle.measure(case, case ~ "_outp", case ~ "_outn", case ~ "_p2", edge_ns, hold_ns, tail_ns) }}
{%- endfor %}

{{ settle.worst(cases | list) }}
.endc
.end
