* Folded-cascode OTA with its bias and power-down
{%- macro mos(name, d, g, s, b, kind, role) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_hv_{{ kind }} w={{ ota.device[role].w_um }}u l={{ ota.device[role].l_um }}u ng={{ ota.device[role].ng }} m=1
{%- endmacro %}
.subckt ota INP INN OUTP OUTN CMC VCMB IBIAS PD VDD VSS

* Input pair and tail
{{- mos("XM1", "FN", "INP", "TAIL", "VSS", "nmos", "input") }}
{{- mos("XM2", "FP", "INN", "TAIL", "VSS", "nmos", "input") }}
{{- mos("XM0", "TAIL", "IBIAS", "VSS", "VSS", "nmos", "tail") }}

* Folding current sources and cascodes
{{- mos("XM3", "FN", "VBP", "VDD", "VDD", "pmos", "source") }}
{{- mos("XM4", "FP", "VBP", "VDD", "VDD", "pmos", "source") }}
{{- mos("XM5", "OUTN", "VBPC", "FN", "VDD", "pmos", "pcascode") }}
{{- mos("XM6", "OUTP", "VBPC", "FP", "VDD", "pmos", "pcascode") }}
{{- mos("XM7", "OUTN", "VBNC", "NN", "VSS", "nmos", "ncascode") }}
{{- mos("XM8", "OUTP", "VBNC", "NP", "VSS", "nmos", "ncascode") }}

* Current sinks under common-mode control
{{- mos("XM9", "NN", "CMC", "VSS", "VSS", "nmos", "sink") }}
{{- mos("XM10", "NP", "CMC", "VSS", "VSS", "nmos", "sink") }}

* Bias from IBIAS, one branch for each gate voltage
{{- mos("XMB0", "IBIAS", "IBIAS", "VSS", "VSS", "nmos", "bias_diode") }}
{{- mos("XMB1", "VBP", "IBIAS", "VSS", "VSS", "nmos", "bias_nmirror") }}
{{- mos("XMB2", "VBP", "VBP", "VDD", "VDD", "pmos", "p_diode") }}
{{- mos("XMB3", "VBPC", "IBIAS", "VSS", "VSS", "nmos", "bias_nmirror") }}
{{- mos("XMB4", "VBPC", "VBPC", "VDD", "VDD", "pmos", "pc_diode") }}
{{- mos("XMB5", "VBNC", "VBP", "VDD", "VDD", "pmos", "bias_pmirror") }}
{{- mos("XMB6", "VBNC", "VBNC", "VSS", "VSS", "nmos", "nc_diode") }}
{{- mos("XMB7", "VCMB", "VBP", "VDD", "VDD", "pmos", "bias_pmirror") }}
{{- mos("XMB8", "VCMB", "VCMB", "VSS", "VSS", "nmos", "cm_diode") }}

* Power-down: every bias gate to its off rail, so no branch carries current
{{- mos("XMI1", "PDB", "PD", "VSS", "VSS", "nmos", "inverter_n") }}
{{- mos("XMI2", "PDB", "PD", "VDD", "VDD", "pmos", "inverter_p") }}
{{- mos("XMD1", "IBIAS", "PD", "VSS", "VSS", "nmos", "pd_n") }}
{{- mos("XMD2", "VBNC", "PD", "VSS", "VSS", "nmos", "pd_n") }}
{{- mos("XMD3", "VCMB", "PD", "VSS", "VSS", "nmos", "pd_n") }}
{{- mos("XMD4", "CMC", "PD", "VSS", "VSS", "nmos", "pd_n") }}
{{- mos("XMD5", "VBP", "PDB", "VDD", "VDD", "pmos", "pd_p") }}
{{- mos("XMD6", "VBPC", "PDB", "VDD", "VDD", "pmos", "pd_p") }}
.ends ota
