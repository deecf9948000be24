* Four-stage diode-loaded preamplifier with power-down
{%- macro mos(name, d, g, s, b, role) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ preamp.device[role].kind }} w={{ preamp.device[role].w_um }}u l={{ preamp.device[role].l_um }}u ng={{ preamp.device[role].ng }} m=1
{%- endmacro %}
.subckt preamp INP INN OUTP OUTN IBIAS PD VDD VSS

* Bias mirror, pulled off in power-down
{{- mos("XMB", "IBIAS", "IBIAS", "VSS", "VSS", "bias") }}
{{- mos("XMD", "IBIAS", "PD", "VSS", "VSS", "pd_n") }}
{%- set inputs = [("INP", "INN"), ("A1P", "A1N"), ("A2P", "A2N"), ("A3P", "A3N")] %}
{%- set outputs = [("A1P", "A1N"), ("A2P", "A2N"), ("A3P", "A3N"), ("OUTP", "OUTN")] %}
{%- for stage in range(1, 5) %}
{%- set plus, minus = inputs[stage - 1] %}
{%- set out_p, out_n = outputs[stage - 1] %}

* Stage {{ stage }}
{{- mos("XM%dA" % stage, out_n, plus, "T%d" % stage, "VSS", "in%d" % stage) }}
{{- mos("XM%dB" % stage, out_p, minus, "T%d" % stage, "VSS", "in%d" % stage) }}
{{- mos("XL%dA" % stage, out_n, out_n, "VDD", "VDD", "load%d" % stage) }}
{{- mos("XL%dB" % stage, out_p, out_p, "VDD", "VDD", "load%d" % stage) }}
{{- mos("XT%d" % stage, "T%d" % stage, "IBIAS", "VSS", "VSS", "tail") }}
{%- if stage == 1 %}
{{- mos("XS1A", out_n, "IBIAS", "VSS", "VSS", "bleed1") }}
{{- mos("XS1B", out_p, "IBIAS", "VSS", "VSS", "bleed1") }}
{%- endif %}
{%- endfor %}
.ends preamp
