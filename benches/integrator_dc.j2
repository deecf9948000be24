{#- Integrator DC paths and operating-point check #}

{% macro dc_paths() -%}
* DC paths for the capacitor-only nodes, on the load side of any loop break. 1 TH still leaves
* the path's own loop a gain of about 6 at 10 Hz with this OTA, so 1000 TH is used.
Lsump sump intp 1e15
Lsumn sumn intn 1e15
* The control node returns to where the switched capacitors hold it, C_C charged to VCM - VCMB
Bcmc cmc_dc 0 V = V(vcmb) + (V(outp) + V(outn)) / 2 - V(vcm)
Lcmc cmc cmc_dc 1e15
* Start Newton at the intended point, as the loops through the DC paths give it no guide
.nodeset v(outp)=1.25 v(outn)=1.25 v(sump)=1.25 v(sumn)=1.25
{%- endmacro %}

{% macro op_check(cm_limit_mv=50, sum_limit_mv=10) -%}
* Operating point, checked before anything else is read
op
let op_out_cm_v = (v(outp) + v(outn)) / 2
let op_cm_error_mv = 1000 * (op_out_cm_v - v(vcm))
let op_sump_error_mv = 1000 * (v(sump) - op_out_cm_v)
let op_sumn_error_mv = 1000 * (v(sumn) - op_out_cm_v)
print op_out_cm_v op_cm_error_mv op_sump_error_mv op_sumn_error_mv
if abs(op_cm_error_mv) > {{ cm_limit_mv }}
  echo Error: the output common mode is more than {{ cm_limit_mv }} mV from VCM
end
if abs(op_sump_error_mv) > {{ sum_limit_mv }}
  echo Error: SUMP is more than {{ sum_limit_mv }} mV from the output common mode
end
if abs(op_sumn_error_mv) > {{ sum_limit_mv }}
  echo Error: SUMN is more than {{ sum_limit_mv }} mV from the output common mode
end
{%- endmacro %}
