* Fully differential switched-capacitor integrator
{%- macro switch(name, a, b, clk, clkb, count=1) %}
{%- for index in range(count) %}
X{{ name }}{{ "abcdefgh"[index] if count > 1 else "" }} {{ a }} {{ b }} {{ clk }} {{ clkb }} VDD VSS tgate
{%- endfor %}
{%- endmacro %}
.subckt integrator INP INN REFPP REFPN REFNP VCM OUTP OUTN INTP INTN SUMP SUMN CMC VCMB IBIAS PD PARK PARKB
+ P1 P1B P2 P2B S1 S1B S2 S2B VDD VSS

* Capacitors, top plates on the summing side
XCAP BP AP RSP RP SUMP INTP BN AN RSN RN SUMN INTN VSS caparray

* Input capacitors, input plates crossed between INP and INN
{{- switch("SIP1", "INP", "AP", "P1", "P1B") }}
{{- switch("SIP2", "INN", "AP", "P2", "P2B") }}
{{- switch("SIN1", "INN", "AN", "P1", "P1B") }}
{{- switch("SIN2", "INP", "AN", "P2", "P2B") }}
{{- switch("SBP1", "BP", "VCM", "P1", "P1B") }}
{{- switch("SBP2", "BP", "SUMP", "P2", "P2B") }}
{{- switch("SBN1", "BN", "VCM", "P1", "P1B") }}
{{- switch("SBN2", "BN", "SUMN", "P2", "P2B") }}

* Reference capacitors, reset to VCM in P1 and given the selected reference in P2,
* each switch as input-size gates in parallel up to the reference switch's width
{%- set count = (tgate.reference.w_n_um / tgate.input.w_n_um) | round(0, "ceil") | int %}
{{- switch("SRP1", "RP", "VCM", "P1", "P1B", count) }}
{{- switch("SRP2", "REFPP", "RP", "S1", "S1B", count) }}
{{- switch("SRP3", "REFPN", "RP", "S2", "S2B", count) }}
{{- switch("SRN1", "RN", "VCM", "P1", "P1B", count) }}
{{- switch("SRN2", "VSS", "RN", "S1", "S1B", count) }}
{{- switch("SRN3", "REFNP", "RN", "S2", "S2B", count) }}
{{- switch("SSP1", "RSP", "VCM", "P1", "P1B", count) }}
{{- switch("SSP2", "RSP", "SUMP", "P2", "P2B", count) }}
{{- switch("SSN1", "RSN", "VCM", "P1", "P1B", count) }}
{{- switch("SSN2", "RSN", "SUMN", "P2", "P2B", count) }}

* Amplifier: SUMP drives the input that lowers OUTP, so C_int closes a negative loop
XOTA SUMN SUMP OUTP OUTN CMC VCMB IBIAS PD VDD VSS ota
XCMFB OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B VDD VSS cmfb

* Parking in power-down: outputs and summing nodes at VCM, the control node at its bias
{{- switch("SKOP", "OUTP", "VCM", "PARK", "PARKB") }}
{{- switch("SKON", "OUTN", "VCM", "PARK", "PARKB") }}
{{- switch("SKSP", "SUMP", "VCM", "PARK", "PARKB") }}
{{- switch("SKSN", "SUMN", "VCM", "PARK", "PARKB") }}
{{- switch("SKC", "CMC", "VCMB", "PARK", "PARKB") }}
.ends integrator
