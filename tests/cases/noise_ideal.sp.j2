Tekal noise test: per-sample noise of an ideal switched-capacitor integrator, from stepping sources at its pins
{%- import "stepping.j2" as stepping %}
{%- set gain = 2 * c_in_ff / c_int_ff %}
{%- set period_ns = 1e9 / fs_hz %}
{%- set half_ns = period_ns / 2 %}
{%- set gap_ns = 2 %}
.option seed=1
.temp {{ temp }}
.param vdd={{ vdd }}
* C_in {{ c_in_ff }} fF, C_ref {{ c_ref_ff }} fF, C_int {{ c_int_ff }} fF; sampling noise sized for C_in {{ source_c_in_ff }} fF,
* C_ref {{ source_c_ref_ff }} fF; integrating-phase noise {{ sigma2_uv }} uV rms per pin; {{ clocks }} clocks.

* Ideal switch, on above half the supply
.model switch sw vt={vdd / 2} ron=10 roff=1e12

* Integrator wired as cells/integrator.spice.j2, with an ideal amplifier on each side
.subckt integrator INP INN REFPP REFPN REFNP VCM OUTP OUTN SUMP SUMN P1 P2 S1 S2 VSS

* Capacitors
CINP BP AP {{ c_in_ff }}f
CREFP RSP RP {{ c_ref_ff }}f
CINTP SUMP OUTP {{ c_int_ff }}f
CINN BN AN {{ c_in_ff }}f
CREFN RSN RN {{ c_ref_ff }}f
CINTN SUMN OUTN {{ c_int_ff }}f

* Input capacitors, input plates crossed between INP and INN
SSIP1 INP AP P1 VSS switch
SSIP2 INN AP P2 VSS switch
SSIN1 INN AN P1 VSS switch
SSIN2 INP AN P2 VSS switch
SSBP1 BP VCM P1 VSS switch
SSBP2 BP SUMP P2 VSS switch
SSBN1 BN VCM P1 VSS switch
SSBN2 BN SUMN P2 VSS switch

* Reference capacitors, reset to VCM in P1 and given the selected reference in P2
SSRP1 RP VCM P1 VSS switch
SSRP2 REFPP RP S1 VSS switch
SSRP3 REFPN RP S2 VSS switch
SSRN1 RN VCM P1 VSS switch
SSRN2 VSS RN S1 VSS switch
SSRN3 REFNP RN S2 VSS switch
SSSP1 RSP VCM P1 VSS switch
SSSP2 RSP SUMP P2 VSS switch
SSSN1 RSN VCM P1 VSS switch
SSSN2 RSN SUMN P2 VSS switch

* Amplifier: SUMP lowers OUTP, about VCM
EOTAP OUTP VCM VCM SUMP {{ amplifier_gain }}
EOTAN OUTN VCM VCM SUMN {{ amplifier_gain }}
.ends integrator

* Supply, references and mid-scale input, as in the bench
Vvdd vdd 0 {vdd}
Vvcm vcm 0 1.25
Vrefpp refpp 0 2.5
Vrefpn refpn 0 1.5
Vrefnp refnp 0 1.0
Vinp inp_dc 0 1.37
Vinn inn_dc 0 0

* Phases of the bench, integrating phase first
Vp2 p2 0 PULSE({vdd} 0 {{ half_ns - gap_ns }}n 0.5n 0.5n {{ half_ns + gap_ns - 1 }}n {{ period_ns }}n)
Vp1 p1 0 PULSE(0 {vdd} {{ half_ns }}n 0.5n 0.5n {{ half_ns - gap_ns - 1 }}n {{ period_ns }}n)

* Bench comparator, read late in the sampling phase: outp above outn selects REFPP and VSS (S1)
Bcompare compare 0 V = {vdd} / 2 * (1 + tanh((V(outp) - V(outn)) / 1u))
Vlatch latch 0 PULSE(0 {vdd} {{ period_ns - gap_ns - 6 }}n 0.1n 0.1n 4n {{ period_ns }}n)
Slatch compare decision latch 0 latch
.model latch sw vt={vdd / 2} ron=100 roff=1e16
Cdecision decision 0 1p
Rdecision decision vdd 1e12
Bs1 s1 0 V = V(p2) * V(decision) / {vdd}
Bs2 s2 0 V = V(p2) * (1 - V(decision) / {vdd})

* Sampling noise at the input pins, stepping in each gap: kT/C in the sampling phase and a fixed value
* in the integrating phase, both scaled as in the bench. Unless the test gives its own expression, the
* two are selected by a phase signal that also changes in the gaps, so the rms holds through each edge.
* The signal changes a quarter nanosecond ahead of each step, as an edge at the step's instant stalls the time step.
Bsigma1 sigma1 0 V = sqrt(1.380649e-23 * (temper + 273.15) * {{ source_c_in_ff + source_c_ref_ff }}e-15) / {{ source_c_in_ff }}e-15
Vsigma2 sigma2 0 {{ sigma2_uv }}u
Vselect select 0 PULSE(0 1 {{ half_ns - gap_ns / 2 - 0.25 }}n 0.1n 0.1n {{ half_ns - 0.1 }}n {{ period_ns }}n)
{%- set held = scale ~ " * (V(select) * V(sigma1) + (1 - V(select)) * V(sigma2))" %}
{%- set sigma = sigma | default(held) %}
{{ stepping.source("noise_p", "inp", "inp_dc", sigma, half_ns, half_ns - gap_ns / 2) }}
{{ stepping.source("noise_n", "inn", "inn_dc", sigma, half_ns, half_ns - gap_ns / 2) }}

Xdut inp inn refpp refpn refnp vcm outp outn sump sumn p1 p2 s1 s2 0 integrator

* Differential voltage across C_int, the integrator's state
Bstate state 0 V = V(outp) - V(sump) - V(outn) + V(sumn)

.control
save v(state) v(decision) v(p1)
tran 0.5n {{ clocks * period_ns }}n 0 {{ max_step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata noise_samples.txt v(state) v(decision) v(p1)

* Figures of a noiseless amplifier, with the state noise that sigma2 stands for. The analysis file
* takes no zero, so the amplifier's own noise is given as a negligible 1 nV.
let noise_state_uvrms = {{ sigma2_uv * gain }} / sqrt(2)
let noise_output_uvrms = 1e-3
let noise_ota_band_uvrms = 1e-3
let noise_c_int_ff = {{ c_int_ff }}
let noise_c_in_ff = {{ c_in_ff }}
let noise_c_ref_ff = {{ c_ref_ff }}
let noise_temp_k = {{ temp + 273.15 }}
let noise_osr = {{ osr }}
let noise_transient = 1
let noise_reference_step_v = 2.0
let noise_scale = {{ scale }}
print noise_state_uvrms noise_output_uvrms noise_ota_band_uvrms noise_c_int_ff noise_c_in_ff noise_c_ref_ff noise_temp_k noise_osr noise_transient noise_reference_step_v noise_scale > noise_analysis.txt
.endc
.end
