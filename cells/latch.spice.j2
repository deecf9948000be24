* Dynamic latched comparator with output latch and power-down
{%- macro mos(name, d, g, s, b, role) %}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ latch.device[role].kind }} w={{ latch.device[role].w_um }}u l={{ latch.device[role].l_um }}u ng={{ latch.device[role].ng }} m=1
{%- endmacro %}
.subckt latch INP INN CLK D DB PD VDD VSS

* Power-down inverter
{{- mos("XI1", "PDB", "PD", "VSS", "VSS", "pd_n") }}
{{- mos("XI2", "PDB", "PD", "VDD", "VDD", "pd_p") }}

* Tail, clocked and cut off in power-down
{{- mos("XT", "TL", "CLK", "TE", "VSS", "tail") }}
{{- mos("XTE", "TE", "PDB", "VSS", "VSS", "enable") }}

* Input pair and regenerating pair
{{- mos("XM1", "XP", "INP", "TL", "VSS", "input") }}
{{- mos("XM2", "XN", "INN", "TL", "VSS", "input") }}
{{- mos("XM3", "OP", "ON", "XP", "VSS", "cross_n") }}
{{- mos("XM4", "ON", "OP", "XN", "VSS", "cross_n") }}
{{- mos("XM5", "OP", "ON", "VDD", "VDD", "cross_p") }}
{{- mos("XM6", "ON", "OP", "VDD", "VDD", "cross_p") }}

* Reset to VDD while CLK is low, and held there in power-down
{{- mos("XR1", "OP", "CLK", "VDD", "VDD", "reset") }}
{{- mos("XR2", "ON", "CLK", "VDD", "VDD", "reset") }}
{{- mos("XR3", "XP", "CLK", "VDD", "VDD", "reset") }}
{{- mos("XR4", "XN", "CLK", "VDD", "VDD", "reset") }}
{{- mos("XH1", "OP", "PDB", "VDD", "VDD", "hold") }}
{{- mos("XH2", "ON", "PDB", "VDD", "VDD", "hold") }}

* Inverters that trip only on the node that falls, well below the losing node's dip
{{- mos("XV1", "SP", "OP", "VSS", "VSS", "inverter_n") }}
{{- mos("XV2", "SP", "OP", "VDD", "VDD", "inverter_p") }}
{{- mos("XV3", "SN", "ON", "VSS", "VSS", "inverter_n") }}
{{- mos("XV4", "SN", "ON", "VDD", "VDD", "inverter_p") }}

* Output latch: SP and SN pull DB and D low against a weak cross-coupled pair, and PD pulls D low
{{- mos("XS1", "DB", "SP", "VSS", "VSS", "set") }}
{{- mos("XS2", "D", "SN", "VSS", "VSS", "set") }}
{{- mos("XS3", "D", "PD", "VSS", "VSS", "set") }}
{{- mos("XK1", "D", "DB", "VSS", "VSS", "keep_n") }}
{{- mos("XK2", "D", "DB", "VDD", "VDD", "keep_p") }}
{{- mos("XK3", "DB", "D", "VSS", "VSS", "keep_n") }}
{{- mos("XK4", "DB", "D", "VDD", "VDD", "keep_p") }}
.ends latch
