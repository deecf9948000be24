Tekal linearity bench: the integrator's step over one integrating phase at 17 inputs from 1.10 V to 1.50 V
{%- set inputs = 17 %}
{%- set first_v = 1.10 %}
{%- set spacing_v = 0.025 %}
{%- set park_ns = 5 %}
{%- set hold_ns = 10 %}
{%- set edge_ns = 0.5 %}
{%- set early_ns = 0.5 %}
{%- set p1_end_ns = park_ns + spec.phases.p1_ns %}
{%- set p2_start_ns = p1_end_ns + spec.phases.gap_ns %}
{%- set p2_end_ns = p2_start_ns + spec.phases.p2_ns %}
{%- set stop_ns = p2_end_ns + hold_ns %}
{%- set initial_ns = p1_end_ns - early_ns - edge_ns %}
{%- set final_ns = stop_ns - edge_ns %}
* P1 {{ spec.phases.p1_ns }} ns, gap {{ spec.phases.gap_ns }} ns, P2 {{ spec.phases.p2_ns }} ns; OTA tail {{ ota.currents.tail_ua }} uA,
* load {{ ota.load.c_preamp_ff }} fF a side.

{%- macro phase(name, rise_ns, fall_ns) %}
{#- A phase and its complement, high from rise_ns to fall_ns at half swing, or from the start when rise_ns is 0 #}
{%- if rise_ns == 0 %}
V{{ name }} {{ name }} 0 PWL(0 {vdd} {{ fall_ns - edge_ns / 2 }}n {vdd} {{ fall_ns + edge_ns / 2 }}n 0)
V{{ name }}b {{ name }}b 0 PWL(0 0 {{ fall_ns - edge_ns / 2 }}n 0 {{ fall_ns + edge_ns / 2 }}n {vdd})
{%- else %}
V{{ name }} {{ name }} 0 PWL(0 0 {{ rise_ns - edge_ns / 2 }}n 0 {{ rise_ns + edge_ns / 2 }}n {vdd} {{ fall_ns - edge_ns / 2 }}n {vdd} {{ fall_ns + edge_ns / 2 }}n 0)
V{{ name }}b {{ name }}b 0 PWL(0 {vdd} {{ rise_ns - edge_ns / 2 }}n {vdd} {{ rise_ns + edge_ns / 2 }}n 0 {{ fall_ns - edge_ns / 2 }}n 0 {{ fall_ns + edge_ns / 2 }}n {vdd})
{%- endif %}
{%- endmacro %}

* Supply, references and bias
Vvdd vdd 0 {vdd}
Vvcm vcm 0 1.25
Vrefpp refpp 0 2.5
Vrefpn refpn 0 1.5
Vrefnp refnp 0 1.0
Ibias vdd ibias {{ ota.currents.ibias_ua }}u
Vpd pd 0 0

* Input of the first run; the control block alters INP for each later run
Vinp inp 0 {{ first_v }}
Vinn inn 0 0

* Parked with P1 closed until {{ park_ns }} ns, released into P1, then P2 with S2 (REFPN and REFNP), then held with
* every switch open. The early phases fall {{ early_ns }} ns ahead of P1 and P2 and rise with them.
{{- phase("park", 0, park_ns) }}
{{- phase("p1", 0, p1_end_ns) }}
{{- phase("p1e", 0, p1_end_ns - early_ns) }}
{{- phase("p2", p2_start_ns, p2_end_ns) }}
{{- phase("p2e", p2_start_ns, p2_end_ns - early_ns) }}
{{- phase("s2", p2_start_ns, p2_end_ns) }}
Vs1 s1 0 0
Vs1b s1b 0 {vdd}

* OTA outputs joined to C_int as in the modulator, with the preamplifier's input as load
Xdut inp inn refpp refpn refnp vcm outp outn outp outn sump sumn cmc vcmb ibias pd park parkb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s1b s2 s2b vdd 0 integrator
Cpreamp_p outp 0 {{ ota.load.c_preamp_ff }}f
Cpreamp_n outn 0 {{ ota.load.c_preamp_ff }}f

* Start Newton at the parked values, as the settle bench does
.nodeset v(outp)=1.25 v(outn)=1.25 v(sump)=1.25 v(sumn)=1.25

* reltol=1e-5 and a 0.5 ns step moved no step's distance from the line by more than 2.6e-6 of the
* largest step against reltol=1e-6 and 50 ps, at a quarter of the time
.options reltol=1e-5
.control
save v(outp) v(outn)
{%- for run in range(inputs) %}
{%- set input_v = (first_v + run * spacing_v) | round(4) %}

* INP = {{ input_v }} V: the output before P1E falls and at the end of the hold, interpolated between its points
{%- if run %}
alter vinp = {{ input_v }}
{%- endif %}
tran 10p {{ stop_ns | round(4) }}n 0 0.5n
let output = v(outp) - v(outn)
let index = vector(length(time))
{%- for name, time_ns in (("initial", initial_ns), ("final", final_ns)) %}
let point = vecmax((time le {{ time_ns | round(4) }}n) * index)
let {{ name }} = output[point] + (output[point + 1] - output[point]) * ({{ time_ns | round(4) }}n - time[point]) / (time[point + 1] - time[point])
{%- endfor %}
let step = final - initial
set run_{{ run }} = $curplot
{%- endfor %}

* Steps against INP for the post script, and the largest output before P2
setplot new
let inp_v = vector({{ inputs }})
let step_v = vector({{ inputs }})
let initial_v = vector({{ inputs }})
{%- for run in range(inputs) %}
let inp_v[{{ run }}] = {{ (first_v + run * spacing_v) | round(4) }}
let step_v[{{ run }}] = {$run_{{ run }}}.step
let initial_v[{{ run }}] = {$run_{{ run }}}.initial
{%- endfor %}
let linearity_initial_mv = 1e3 * vecmax(abs(initial_v))
print linearity_initial_mv
setscale inp_v step_v
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata linearity_steps.txt step_v
.endc
.end
