Tekal loopgain bench: DC loop gain, unity-gain frequency and phase margin of the integrator
{%- import "tian.j2" as tian %}
{%- import "integrator_dc.j2" as dc %}
* OTA tail {{ ota.currents.tail_ua }} uA; predicted loop gain {{ ota.predicted.typical.loop_gain_db }} dB at {{ ota.predicted.typical.process }},
* {{ ota.predicted.slow.loop_gain_db }} dB at {{ ota.predicted.slow.process }} and {{ ota.predicted.slow.temperature_c }} C.

* Supply, references, inputs at mid-scale and bias
Vvdd vdd 0 {vdd}
Vvcm vcm 0 1.25
Vrefpp refpp 0 2.5
Vrefpn refpn 0 1.5
Vrefnp refnp 0 1.0
Vinp inp 0 1.25
Vinn inn 0 1.25
Ibias vdd ibias {{ ota.currents.ibias_ua }}u

* Integrating phase held, the larger reference selected, power-down and parking released
Vpd pd 0 0
Vpark park 0 0
Vparkb parkb 0 {vdd}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp1e p1e 0 0
Vp1eb p1eb 0 {vdd}
Vp2e p2e 0 {vdd}
Vp2eb p2eb 0 0
Vs1 s1 0 {vdd}
Vs1b s1b 0 0
Vs2 s2 0 0
Vs2b s2b 0 {vdd}
Xdut inp inn refpp refpn refnp vcm outp outn intp intn sump sumn cmc vcmb ibias pd park parkb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s1b s2 s2b vdd 0 integrator

{{ dc.dc_paths() }}

{{ tian.probe("outp", "intp", "outn", "intn") }}

.control
{{ dc.op_check() }}
let op_cmc_v = v(cmc)
let op_supply_ua = -1e6 * i(vvdd)
print op_cmc_v op_supply_ua
{%- if long %}
* Inner nodes of the OTA, for design work
{%- for node in ("fn", "fp", "nn", "np", "tail", "vbp", "vbpc", "vbnc") %}
let op_{{ node }}_v = v(xdut.xota.{{ node }})
{%- endfor %}
let op_vcmb_v = v(vcmb)
print op_fn_v op_fp_v op_nn_v op_np_v op_tail_v op_vbp_v op_vbpc_v op_vbnc_v op_vcmb_v
{%- endif %}

* Ten points a decade up to 1 GHz, as each point costs a factorisation of the extracted netlist with its VDD
* and VSS meshes; against twenty up to 10 GHz the 10 Hz gain did not move and the unity-gain frequency moved by 0.4 %
{{ tian.control(negative=True, f_stop=1e9, points_per_decade=10) }}
.endc
.end
