Tekal settle bench: integrator settling after the largest step and at the input switch's weakest point
{%- import "settle.j2" as settle %}
{%- import "ron.j2" as ron %}
{%- set edge_ns = 22 %}
{%- set hold_ns = 150 %}
{%- set tail_ns = 40 %}
{%- set step_ps = 50 if long else 200 %}
* Input switch NMOS {{ tgate.input.w_n_um }}/{{ tgate.input.l_n_um }} um, PMOS {{ tgate.input.w_p_um }}/{{ tgate.input.l_p_um }} um;
* OTA tail {{ ota.currents.tail_ua }} uA, predicted settling {{ ota.predicted.typical.settle_ns }} ns at {{ ota.predicted.typical.process }}.

* Supply, references and bias
Vvdd vdd 0 {vdd}
Vvcm vcm 0 1.25
Vrefpp refpp 0 2.5
Vrefpn refpn 0 1.5
Vrefnp refnp 0 1.0
Ibias vdd ibias {{ ota.currents.ibias_ua }}u

* Largest input, U_in = 2.5 V; the weak-switch case moves INP
Vinp inp 0 2.5
Vinn inn 0 0

* Parked until 5 ns, sampling until 20 ns, then the integrating phase with REFPN and REFNP; the early phases
* fall 0.5 ns ahead of their phases and rise with them
Vpd pd 0 0
Vpark park 0 PWL(0 {vdd} 5n {vdd} 5.5n 0)
Vparkb parkb 0 PWL(0 0 5n 0 5.5n {vdd})
Vp1 p1 0 PWL(0 {vdd} {{ edge_ns - 2 }}n {vdd} {{ edge_ns - 1.5 }}n 0)
Vp1b p1b 0 PWL(0 0 {{ edge_ns - 2 }}n 0 {{ edge_ns - 1.5 }}n {vdd})
Vp1e p1e 0 PWL(0 {vdd} {{ edge_ns - 2.5 }}n {vdd} {{ edge_ns - 2 }}n 0)
Vp1eb p1eb 0 PWL(0 0 {{ edge_ns - 2.5 }}n 0 {{ edge_ns - 2 }}n {vdd})
Vp2 p2 0 PWL(0 0 {{ edge_ns - 0.25 }}n 0 {{ edge_ns + 0.25 }}n {vdd})
Vp2b p2b 0 PWL(0 {vdd} {{ edge_ns - 0.25 }}n {vdd} {{ edge_ns + 0.25 }}n 0)
Vp2e p2e 0 PWL(0 0 {{ edge_ns - 0.25 }}n 0 {{ edge_ns + 0.25 }}n {vdd})
Vp2eb p2eb 0 PWL(0 {vdd} {{ edge_ns - 0.25 }}n {vdd} {{ edge_ns + 0.25 }}n 0)
Vs1 s1 0 0
Vs1b s1b 0 {vdd}
Vs2 s2 0 PWL(0 0 {{ edge_ns - 0.25 }}n 0 {{ edge_ns + 0.25 }}n {vdd})
Vs2b s2b 0 PWL(0 {vdd} {{ edge_ns - 0.25 }}n {vdd} {{ edge_ns + 0.25 }}n 0)

* OTA outputs joined to C_int and to the comparator as in the modulator
Xdut inp inn refpp refpn refnp vcm outp outn outp outn sump sumn cmc vcmb ibias pd park parkb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s1b s2 s2b vdd 0 integrator

* Comparator on the outputs, its latch in reset as between firings. A capacitor in its place would not
* show the preamplifier's recovery from a large step, which reaches the outputs through the first pair.
Xcmp outp outn lclk d db ibias_cmp pd vdd 0 comparator
Ibias_cmp vdd ibias_cmp {{ preamp.currents.ibias_ua }}u
Vlclk lclk 0 0
Cd d 0 {{ latch.targets.load_ff }}f
Cdb db 0 {{ latch.targets.load_ff }}f

* The input switch alone, closed, for the on-resistance sweep
Vsweep a 0 0
Vdrop a b 0.01
Xswitch a b vdd 0 vdd 0 tgate

* Start Newton at the parked values. Every node has a DC path in the parked sampling phase, but at
* ss and -40 C the operating point from zero needs ngspice's transient fallback without this guide.
.nodeset v(outp)=1.25 v(outn)=1.25 v(sump)=1.25 v(sumn)=1.25

* With wire resistance the VDD and VSS meshes made the default solver spend most of a run factorising the
* matrix, so the deck takes KLU, 200 ps steps and a two-stage sweep. The long form keeps the default solver,
* 50 ps steps and the full 5 mV sweep, against which these were compared.
.options reltol=1e-6
{%- if not long %}
* KLU found the matrix singular on its first Newton attempt from zero at 13 of 21 corners, where the extracted
* VSS mesh holds resistors from 0.02 ohm to 1e15 ohm, and ngspice then fell back on gmin stepping. noopiter
* starts there and gave the same figures, though the warning still appeared at tt_2v7_m40c.
.options klu noopiter
{%- endif %}
.control
* Input where the input switch is weakest at this corner
{%- if long %}
{{ ron.sweep("vsweep", "a", "vdrop", 0.01, 0.005, "v_weak_v") }}
{%- else %}
{{ ron.sweep_refined("vsweep", "a", "vdrop", 0.01, 0.05, 0.005, 0.05, "v_weak_v") }}
{%- endif %}
set weak_input = $&v_weak_v

* Largest step
tran 10p {{ edge_ns + hold_ns + 1 }}n 0 {{ step_ps }}p
{{ settle.measure("largest", "outp", "outn", "p2", edge_ns, hold_ns, tail_ns) }}
{%- if long %}
set wr_singlescale
set wr_vecnames
wrdata settle_largest.txt v(outp) v(outn) v(p2)
{%- endif %}

* Input switch at its peak on-resistance
alter vinp = $weak_input
tran 10p {{ edge_ns + hold_ns + 1 }}n 0 {{ step_ps }}p
{{ settle.measure("weak", "outp", "outn", "p2", edge_ns, hold_ns, tail_ns) }}
{%- if long %}
wrdata settle_weak.txt v(outp) v(outn) v(p2)
{%- endif %}

{{ settle.worst(["largest", "weak"]) }}
.endc
.end
