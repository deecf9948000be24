Tekal ratio bench: the C_in/C_ref that the loop sees, from the charge of whole clock periods
{%- set ph = spec.phases %}
{%- set p1_end = ph.p1_ns %}
{%- set p2_start = p1_end + ph.gap_ns %}
{%- set p2_end = p2_start + ph.p2_ns %}
{%- set p1_again = p2_end + ph.gap_ns %}
{%- set first_ns = ph.lclk_ns %}
{%- set second_ns = p1_again + ph.lclk_ns %}
{%- set edge = 0.2 %}
{%- set lead = 0.5 %}
* P1 {{ ph.p1_ns }} ns, P2 {{ ph.p2_ns }} ns, gaps {{ ph.gap_ns }} ns; the state is read where the latch fires, {{ ph.lclk_ns }} ns into P1,
* once before and once after a full period, so charge that only visits C_int in P2 is left out.

* Supply, references and bias
Vvdd vdd 0 {vdd}
Vvcm vcm 0 1.25
Vrefpp refpp 0 2.5
Vrefpn refpn 0 1.5
Vrefnp refnp 0 1.0
Ibias vdd ibias {{ ota.currents.ibias_ua }}u

* Input and the reference selection of the period, set by each case
.param uin=1.5 sel=0
Vinp inp 0 {uin}
Vinn inn 0 0

* Parked until 5 ns, then one sampling phase, one integrating phase and the next sampling phase;
* the early phases fall {{ lead }} ns ahead of their phases and rise with them
Vpd pd 0 0
Vpark park 0 PWL(0 {vdd} 5n {vdd} 5.5n 0)
Vparkb parkb 0 PWL(0 0 5n 0 5.5n {vdd})
Vp1 p1 0 PWL(0 {vdd} {{ p1_end - edge }}n {vdd} {{ p1_end }}n 0 {{ p1_again }}n 0 {{ p1_again + edge }}n {vdd})
Vp1b p1b 0 PWL(0 0 {{ p1_end - edge }}n 0 {{ p1_end }}n {vdd} {{ p1_again }}n {vdd} {{ p1_again + edge }}n 0)
Vp1e p1e 0 PWL(0 {vdd} {{ p1_end - lead - edge }}n {vdd} {{ p1_end - lead }}n 0 {{ p1_again }}n 0 {{ p1_again + edge }}n {vdd})
Vp1eb p1eb 0 PWL(0 0 {{ p1_end - lead - edge }}n 0 {{ p1_end - lead }}n {vdd} {{ p1_again }}n {vdd} {{ p1_again + edge }}n 0)
Vp2 p2 0 PWL(0 0 {{ p2_start }}n 0 {{ p2_start + edge }}n {vdd} {{ p2_end - edge }}n {vdd} {{ p2_end }}n 0)
Vp2b p2b 0 PWL(0 {vdd} {{ p2_start }}n {vdd} {{ p2_start + edge }}n 0 {{ p2_end - edge }}n 0 {{ p2_end }}n {vdd})
Vp2e p2e 0 PWL(0 0 {{ p2_start }}n 0 {{ p2_start + edge }}n {vdd} {{ p2_end - lead - edge }}n {vdd} {{ p2_end - lead }}n 0)
Vp2eb p2eb 0 PWL(0 {vdd} {{ p2_start }}n {vdd} {{ p2_start + edge }}n 0 {{ p2_end - lead - edge }}n 0 {{ p2_end - lead }}n {vdd})
Bs1 s1 0 V = V(p2) * {sel}
Bs1b s1b 0 V = {vdd} - V(s1)
Bs2 s2 0 V = V(p2) * (1 - {sel})
Bs2b s2b 0 V = {vdd} - V(s2)

* OTA outputs joined to C_int as in the modulator, with the preamplifier's input as load
Xdut inp inn refpp refpn refnp vcm outp outn outp outn sump sumn cmc vcmb ibias pd park parkb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s1b s2 s2b vdd 0 integrator
Cpreamp_p outp 0 {{ ota.load.c_preamp_ff }}f
Cpreamp_n outn 0 {{ ota.load.c_preamp_ff }}f

* Voltage across each side's C_int
Bstate_p state_p 0 V = V(outp) - V(sump)
Bstate_n state_n 0 V = V(outn) - V(sumn)

.nodeset v(outp)=1.25 v(outn)=1.25 v(sump)=1.25 v(sumn)=1.25
* KLU, as the extracted VDD and VSS meshes otherwise make the matrix factorisation most of a run
.options reltol=1e-6 klu
.control
* Three periods: U_in at 1.5 V and 0.5 V with REFPN and REFNP selected, and 1.5 V with REFPP and VSS
{%- for case, uin, sel in (("a", 1.5, 0), ("b", 0.5, 0), ("c", 1.5, 1)) %}
alterparam uin = {{ uin }}
alterparam sel = {{ sel }}
reset
tran 0.05n {{ second_ns + 1 }}n 0 0.1n
{%- for side in ("p", "n") %}
meas tran {{ case }}_{{ side }}0 find v(state_{{ side }}) at={{ first_ns }}n
meas tran {{ case }}_{{ side }}1 find v(state_{{ side }}) at={{ p2_end - lead - 1 }}n
meas tran {{ case }}_{{ side }}2 find v(state_{{ side }}) at={{ second_ns }}n
let {{ case }}_{{ side }}_period = {{ case }}_{{ side }}2 - {{ case }}_{{ side }}0
let {{ case }}_{{ side }}_held = {{ case }}_{{ side }}1 - {{ case }}_{{ side }}0
set {{ case }}_{{ side }}_period = $&{{ case }}_{{ side }}_period
set {{ case }}_{{ side }}_held = $&{{ case }}_{{ side }}_held
{%- endfor %}
{%- endfor %}

* Per side, the input moves each C_int by C_in / C_int a volt of U_in and the reference by C_ref / C_int a volt
* of its own swing: 1 V on either side between the two selections (2.5 V and 1.5 V, 0 V and 1.0 V). The input
* enters the P side against its reference and the N side, crossed, with it.
{%- for form in ("period", "held") %}
{%- for side, swing, sign in (("p", 1.0, -1), ("n", -1.0, 1)) %}
let ratio_{{ side }}_{{ form }} = {{ sign }} * ($a_{{ side }}_{{ form }} - $b_{{ side }}_{{ form }}) / (($c_{{ side }}_{{ form }} - $a_{{ side }}_{{ form }}) / {{ swing }})
{%- endfor %}
* Both sides, from the difference of the states: U_in reaches it twice, the references by their difference
let ratio_{{ form }} = -(($a_p_{{ form }} - $a_n_{{ form }}) - ($b_p_{{ form }} - $b_n_{{ form }})) / 2 / ((($c_p_{{ form }} - $c_n_{{ form }}) - ($a_p_{{ form }} - $a_n_{{ form }})) / 2)
{%- endfor %}
if ratio_p_period <= 0 or ratio_n_period <= 0
  echo Error: the reference adds charge of the same sign as the input, so the loop would not balance
end
let ratio_p = ratio_p_period
let ratio_n = ratio_n_period
let ratio = ratio_period
let ratio_error_pct = 100 * max(max(abs(ratio_p / 0.5 - 1), abs(ratio_n / 0.5 - 1)), abs(ratio / 0.5 - 1))
let ratio_u_low_v = 0.25 / ratio
let ratio_u_high_v = 1.25 / ratio
print ratio_p ratio_n ratio ratio_error_pct ratio_u_low_v ratio_u_high_v ratio_held ratio_p_held ratio_n_held
.endc
.end
