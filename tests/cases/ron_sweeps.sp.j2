Tekal on-resistance sweeps: the full 5 mV sweep against the two-stage sweep of the settle deck
{%- import "ron.j2" as ron %}
Vvdd vdd 0 {vdd}
Vsweep a 0 0
Vdrop a b 0.01
{%- if resistance %}
* Ideal element of {{ resistance }} ohm at v(a)
Bswitch a b I = (v(a) - v(b)) / ({{ resistance }})
{%- else %}
Xswitch a b vdd 0 vdd 0 tgate
{%- endif %}

.control
{{ ron.sweep("vsweep", "a", "vdrop", 0.01, 0.005, "full_at_v") }}
set full_ohm = $&ron_peak_ohm
set full_v = $&full_at_v

{{ ron.sweep_refined("vsweep", "a", "vdrop", 0.01, 0.05, 0.005, 0.05, "refined_at_v") }}
let refined_peak_ohm = ron_peak_ohm

* Full sweep's figures under names of their own
let full_peak_ohm = $full_ohm
let full_at_v = $full_v
print full_peak_ohm full_at_v refined_peak_ohm
.endc
.end
