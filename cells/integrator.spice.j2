* Fully differential switched-capacitor integrator
{%- macro switch(name, a, b, clk, clkb, cell) %}
X{{ name }} {{ a }} {{ b }} {{ clk }} {{ clkb }} VDD VSS {{ cell }}
{%- endmacro %}
.subckt integrator INP INN REFPP REFPN REFNP VCM OUTP OUTN INTP INTN SUMP SUMN CMC VCMB IBIAS PD PARK PARKB
+ P1 P1B P2 P2B P1E P1EB P2E P2EB S1 S1B S2 S2B VDD VSS

* Capacitors, top plates on the summing side
XCAP BP AP RSP RP SUMP INTP BN AN RSN RN SUMN INTN VSS caparray

* Input capacitors, input plates crossed between INP and INN. The summing-side plate switches open on the
* early phases, before the input switches, so that the input switches' charge never reaches C_in.
{{- switch("SIP1", "INP", "AP", "P1", "P1B", "tgate") }}
{{- switch("SIP2", "INN", "AP", "P2", "P2B", "tgate") }}
{{- switch("SIN1", "INN", "AN", "P1", "P1B", "tgate") }}
{{- switch("SIN2", "INP", "AN", "P2", "P2B", "tgate") }}
{{- switch("SBP1", "BP", "VCM", "P1E", "P1EB", "tgate_cm") }}
{{- switch("SBP2", "BP", "SUMP", "P2E", "P2EB", "tgate_cm") }}
{{- switch("SBN1", "BN", "VCM", "P1E", "P1EB", "tgate_cm") }}
{{- switch("SBN2", "BN", "SUMN", "P2E", "P2EB", "tgate_cm") }}

* Reference capacitors, reset to VCM in P1 and given the selected reference in P2, summing-side plates on the early phases
{{- switch("SRP1", "RP", "VCM", "P1", "P1B", "tgate_ref") }}
{{- switch("SRP2", "REFPP", "RP", "S1", "S1B", "tgate_ref") }}
{{- switch("SRP3", "REFPN", "RP", "S2", "S2B", "tgate_ref") }}
{{- switch("SRN1", "RN", "VCM", "P1", "P1B", "tgate_ref") }}
{{- switch("SRN2", "VSS", "RN", "S1", "S1B", "tgate_ref") }}
{{- switch("SRN3", "REFNP", "RN", "S2", "S2B", "tgate_ref") }}
{{- switch("SSP1", "RSP", "VCM", "P1E", "P1EB", "tgate_ref") }}
{{- switch("SSP2", "RSP", "SUMP", "P2E", "P2EB", "tgate_ref") }}
{{- switch("SSN1", "RSN", "VCM", "P1E", "P1EB", "tgate_ref") }}
{{- switch("SSN2", "RSN", "SUMN", "P2E", "P2EB", "tgate_ref") }}

* Amplifier: SUMP drives the input that lowers OUTP, so C_int closes a negative loop
XOTA SUMN SUMP OUTP OUTN CMC VCMB IBIAS PD VDD VSS ota
XCMFB OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B VDD VSS cmfb

* Parking in power-down: outputs and summing nodes at VCM, the control node at its bias
{{- switch("SKOP", "OUTP", "VCM", "PARK", "PARKB", "tgate_cm") }}
{{- switch("SKON", "OUTN", "VCM", "PARK", "PARKB", "tgate_cm") }}
{{- switch("SKSP", "SUMP", "VCM", "PARK", "PARKB", "tgate_cm") }}
{{- switch("SKSN", "SUMN", "VCM", "PARK", "PARKB", "tgate_cm") }}
{{- switch("SKC", "CMC", "VCMB", "PARK", "PARKB", "tgate_cm") }}
.ends integrator
