Tekal noise bench: in-band input-referred noise of the integrator, from .noise of the held integrating phase and measured capacitances
{%- import "integrator_dc.j2" as dc %}
{%- import "stepping.j2" as stepping %}
{%- set band_hz = spec.converter.fs_hz / 2 / spec.converter.osr %}
{%- set period_ns = 1e9 / spec.converter.fs_hz %}
{%- set half_ns = period_ns / 2 %}
{%- set gap_ns = 2 %}
{%- set clocks = 256 %}
{%- set scale = 16 %}
{%- set probe_hz = 10e3 %}
{%- set probe_a = 1e-9 %}
* Clock {{ spec.converter.fs_hz / 1e6 }} MHz, OSR {{ spec.converter.osr }}; OTA tail {{ ota.currents.tail_ua }} uA,
* predicted output noise {{ ota.predicted.typical.noise_out_uvrms }} uV rms at {{ ota.predicted.typical.process }}.
{%- if long %}
* Long form: a {{ clocks }}-clock transient with stepping sources at the pins follows the small-signal runs.
{%- endif %}

* Supply, references, an input whose decisions never settle into a short cycle, and bias
Vvdd vdd 0 {vdd}
Vvcm vcm 0 1.25
Vrefpp refpp 0 dc 2.5 ac 0
Vrefpn refpn 0 1.5
Vrefnp refnp 0 1.0
Vinp inp_dc 0 dc 1.37 ac 1
Vinn inn_dc 0 dc 0 ac 0
Ibias vdd ibias {{ ota.currents.ibias_ua }}u
Vpd pd 0 0

* Parking released for the small-signal runs; the transient starts parked for 5 ns, as it has no DC paths.
* The last point holds pwl flat, as it extrapolates its last segment.
Vparkon parkon 0 0
Bpark park 0 V = V(parkon) * pwl(time, 0, {vdd}, 5n, {vdd}, 5.5n, 0, 1, 0)
Bparkb parkb 0 V = {vdd} - V(park)

* Integrating phase first, so the operating point and the small-signal runs see it held; the phases change in the gaps
Vp2 p2 0 PULSE({vdd} 0 {{ half_ns - gap_ns }}n 0.5n 0.5n {{ half_ns + gap_ns - 1 }}n {{ period_ns }}n)
Vp2b p2b 0 PULSE(0 {vdd} {{ half_ns - gap_ns }}n 0.5n 0.5n {{ half_ns + gap_ns - 1 }}n {{ period_ns }}n)
Vp1 p1 0 PULSE(0 {vdd} {{ half_ns }}n 0.5n 0.5n {{ half_ns - gap_ns - 1 }}n {{ period_ns }}n)
Vp1b p1b 0 PULSE({vdd} 0 {{ half_ns }}n 0.5n 0.5n {{ half_ns - gap_ns - 1 }}n {{ period_ns }}n)
* Early phases: each falls 0.5 ns ahead of its phase and rises with it
Vp2e p2e 0 PULSE({vdd} 0 {{ half_ns - gap_ns - 0.5 }}n 0.5n 0.5n {{ half_ns + gap_ns - 0.5 }}n {{ period_ns }}n)
Vp2eb p2eb 0 PULSE(0 {vdd} {{ half_ns - gap_ns - 0.5 }}n 0.5n 0.5n {{ half_ns + gap_ns - 0.5 }}n {{ period_ns }}n)
Vp1e p1e 0 PULSE(0 {vdd} {{ half_ns }}n 0.5n 0.5n {{ half_ns - gap_ns - 1.5 }}n {{ period_ns }}n)
Vp1eb p1eb 0 PULSE({vdd} 0 {{ half_ns }}n 0.5n 0.5n {{ half_ns - gap_ns - 1.5 }}n {{ period_ns }}n)

* Bench comparator, read late in the sampling phase: outp above outn selects REFPP and VSS (S1).
* It is steep, as a state within its linear range would half select both references.
Bcompare compare 0 V = {vdd} / 2 * (1 + tanh((V(outp) - V(outn)) / 1u))
Vlatch latch 0 PULSE(0 {vdd} {{ period_ns - gap_ns - 6 }}n 0.1n 0.1n 4n {{ period_ns }}n)
Slatch compare decision latch 0 latch
.model latch sw vt={vdd / 2} ron=100 roff=1e16
Cdecision decision 0 1p
* Start with S1, so the held phase joins REFPP to the P side's reference capacitor
Rdecision decision vdd 1e12
Bs1 s1 0 V = V(p2) * V(decision) / {vdd}
Bs1b s1b 0 V = {vdd} - V(s1)
Bs2 s2 0 V = V(p2) * (1 - V(decision) / {vdd})
Bs2b s2b 0 V = {vdd} - V(s2)

* Noise at the input pins for the transient, stepping in each gap. In the sampling phase it stands for the
* kT/C of C_in and C_ref and in the integrating phase for the state noise, each referred to the pins. The
* control block writes both rms values into Vsigma1 and Vsigma2 from the small-signal runs. Both are scaled
* by {{ scale }}, so the noise stands well clear of the loop's own small irregularities; the post script divides it out.
{%- set sigma = scale ~ " * (V(select) * V(sigma1) + (1 - V(select)) * V(sigma2))" %}
Vsigma1 sigma1 0 0
Vsigma2 sigma2 0 0
* The select signal changes in the gaps just before the sources step, so it is steady while any switch opens
Vselect select 0 PULSE(0 1 {{ half_ns - gap_ns / 2 - 0.35 }}n 0.1n 0.1n {{ half_ns - 0.2 }}n {{ period_ns }}n)
{{ stepping.source("noise_p", "inp", "inp_dc", sigma, half_ns, half_ns - gap_ns / 2) }}
{{ stepping.source("noise_n", "inn", "inn_dc", sigma, half_ns, half_ns - gap_ns / 2) }}

* OTA outputs joined to C_int as in the modulator, with the preamplifier's input as load
Xdut inp inn refpp refpn refnp vcm outp outn outp outn sump sumn cmc vcmb ibias pd park parkb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s1b s2 s2b vdd 0 integrator
Cpreamp_p outp 0 {{ ota.load.c_preamp_ff }}f
Cpreamp_n outn 0 {{ ota.load.c_preamp_ff }}f

* Differential voltage across C_int, the integrator's state
Bstate state 0 V = V(outp) - V(sump) - V(outn) + V(sumn)

* Probe current into the summing nodes for the capacitance runs, and the run's temperature for kT
Iprobep 0 sump dc 0 ac 0
Iproben sumn 0 dc 0 ac 0
Bkelvin kelvin 0 V = temper + 273.15

{{ dc.dc_paths("outp", "outn") }}

.control
{{ dc.op_check() }}
let noise_temp_k = v(kelvin)
set temp_k = $&noise_temp_k

* State noise of the held integrating phase above the band, sampled when the phase ends
noise v(state) vinp dec 10 {{ band_hz }} 100G
setplot noise2
let noise_state_uvrms = 1e6 * onoise_total
set state_uvrms = $&noise_state_uvrms
noise v(outp, outn) vinp dec 10 {{ band_hz }} 100G
setplot noise4
let noise_output_uvrms = 1e6 * onoise_total
set output_uvrms = $&noise_output_uvrms

* OTA noise in the band, which the summing nodes carry within the loop gain; the clock does not divide it by the OSR
noise v(sump, sumn) vinp dec 20 1 {{ band_hz }}
setplot noise6
let noise_ota_band_uvrms = 1e6 * onoise_total
set ota_band_uvrms = $&noise_ota_band_uvrms
print noise_ota_band_uvrms

* Capacitances of the held integrating phase at {{ probe_hz }} Hz, each from the charge it puts on C_int. The
* summing nodes stay at virtual ground there, so parasitics on them and on the driven plates take no charge.
alter @vinp[acmag] = 0

* C_int from opposite currents into the two summing nodes
alter @iprobep[acmag] = {{ probe_a }}
alter @iproben[acmag] = {{ probe_a }}
ac lin 1 {{ probe_hz }} {{ probe_hz }}
let noise_c_int_ff = 1e15 * 2 * {{ probe_a }} / (2 * pi * {{ probe_hz }} * mag(v(state)))
set c_int_ff = $&noise_c_int_ff
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* C_in, the mean of both sides, from the pins driven 1 V apart each way; INN reaches the P side in this phase
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 180
ac lin 1 {{ probe_hz }} {{ probe_hz }}
let noise_c_in_ff = $c_int_ff * mag(v(state)) / 2
set c_in_ff = $&noise_c_in_ff
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* C_ref of the P side, from REFPP, which S1 joins to it
alter @vrefpp[acmag] = 1
ac lin 1 {{ probe_hz }} {{ probe_hz }}
let noise_c_ref_ff = $c_int_ff * mag(v(state))
set c_ref_ff = $&noise_c_ref_ff
alter @vrefpp[acmag] = 0
{%- if long %}

* Transient, parked at the start, with the sampling noise and the integrating phase's noise referred to the pins.
* Per pin, the sampling phase's rms is sqrt(kT (C_in + C_ref)) / C_in and the integrating phase's is sqrt(2) times
* the state noise over the loop's gain 2 C_in / C_int, so each gives its own share of the differential input.
let sigma1 = sqrt(1.380649e-23 * $temp_k * ($c_in_ff + $c_ref_ff) * 1e-15) / ($c_in_ff * 1e-15)
let sigma2 = sqrt(2) * $state_uvrms * 1e-6 / (2 * $c_in_ff / $c_int_ff)
alter vsigma1 = $&sigma1
alter vsigma2 = $&sigma2
{{ dc.open_paths() }}
alter vparkon = 1
save v(state) v(decision) v(p1)
tran 0.5n {{ clocks * period_ns }}n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata noise_samples.txt v(state) v(decision) v(p1)
{%- endif %}

* Figures and constants for the post script
let noise_state_uvrms = $state_uvrms
let noise_output_uvrms = $output_uvrms
let noise_ota_band_uvrms = $ota_band_uvrms
let noise_c_int_ff = $c_int_ff
let noise_c_in_ff = $c_in_ff
let noise_c_ref_ff = $c_ref_ff
let noise_temp_k = $temp_k
let noise_osr = {{ spec.converter.osr }}
let noise_transient = {{ 1 if long else 0 }}
let noise_reference_step_v = 2.0
let noise_scale = {{ scale }}
print noise_state_uvrms noise_output_uvrms noise_c_int_ff noise_c_in_ff noise_c_ref_ff noise_temp_k
print noise_state_uvrms noise_output_uvrms noise_ota_band_uvrms noise_c_int_ff noise_c_in_ff noise_c_ref_ff noise_temp_k noise_osr noise_transient noise_reference_step_v noise_scale > noise_analysis.txt
.endc
.end
