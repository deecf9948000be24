Tekal loopgain bench: DC loop gain, unity-gain frequency and phase margin of the integrator
{%- import "tian.j2" as tian %}
{%- set cm_limit_mv = 50 %}
{%- set sum_limit_mv = 10 %}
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
Vs1 s1 0 {vdd}
Vs1b s1b 0 0
Vs2 s2 0 0
Vs2b s2b 0 {vdd}
Xdut inp inn refpp refpn refnp vcm outp outn intp intn sump sumn cmc vcmb ibias pd park parkb
+ p1 p1b p2 p2b s1 s1b s2 s2b vdd 0 integrator

* DC paths for the capacitor-only nodes. 1 TH still leaves the path's own loop a gain of
* about 6 at 10 Hz with this OTA, so 1000 TH is used; it is a short at DC and open at 10 Hz.
Lsump sump outp 1e15
Lsumn sumn outn 1e15
* The control node returns to where the switched capacitors hold it, C_C charged to VCM - VCMB
Bcmc cmc_dc 0 V = V(vcmb) + (V(outp) + V(outn)) / 2 - V(vcm)
Lcmc cmc cmc_dc 1e15
* Start Newton at the intended point; the loops through the DC paths have no gain limit to guide it
.nodeset v(outp)=1.25 v(outn)=1.25 v(sump)=1.25 v(sumn)=1.25

{{ tian.probe("outp", "intp", "outn", "intn") }}

.control
* Operating point, checked before the loop is read
op
let op_out_cm_v = (v(outp) + v(outn)) / 2
let op_cm_error_mv = 1000 * (op_out_cm_v - v(vcm))
let op_sump_error_mv = 1000 * (v(sump) - op_out_cm_v)
let op_sumn_error_mv = 1000 * (v(sumn) - op_out_cm_v)
let op_cmc_v = v(cmc)
let op_supply_ua = -1e6 * i(vvdd)
print op_out_cm_v op_cm_error_mv op_sump_error_mv op_sumn_error_mv op_cmc_v op_supply_ua
{%- if long %}
print v(xdut.xota.fn) v(xdut.xota.fp) v(xdut.xota.nn) v(xdut.xota.np) v(xdut.xota.tail)
print v(xdut.xota.vbp) v(xdut.xota.vbpc) v(xdut.xota.vbnc) v(vcmb)
{%- endif %}
if abs(op_cm_error_mv) > {{ cm_limit_mv }}
  echo Error: the output common mode is more than {{ cm_limit_mv }} mV from VCM
end
if abs(op_sump_error_mv) > {{ sum_limit_mv }}
  echo Error: SUMP is more than {{ sum_limit_mv }} mV from the output common mode
end
if abs(op_sumn_error_mv) > {{ sum_limit_mv }}
  echo Error: SUMN is more than {{ sum_limit_mv }} mV from the output common mode
end

{{ tian.control() }}
.endc
.end
