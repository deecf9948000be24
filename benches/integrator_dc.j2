{#- Integrator DC paths and operating-point check #}

{% macro dc_paths(int_p="intp", int_n="intn") -%}
* DC paths for the capacitor-only nodes, on the load side of any loop break. 1 TH still leaves
* the path's own loop a gain of about 6 at 10 Hz with this OTA, so 1000 TH is used.
Lsump sump sump_path 1e15
Rsumppath sump_path {{ int_p }} 1m
Lsumn sumn sumn_path 1e15
Rsumnpath sumn_path {{ int_n }} 1m
* The control node returns to where the switched capacitors hold it, C_C charged to VCM - VCMB
Bcmc cmc_dc 0 V = V(vcmb) + (V(outp) + V(outn)) / 2 - V(vcm)
Lcmc cmc cmc_path 1e15
Rcmcpath cmc_path cmc_dc 1m
* Start Newton at the intended point, as the loops through the DC paths give it no guide.
* CMC sits near VCMB (0.79 V to 0.90 V over the corners), the folding nodes 0.35 V to 0.48 V
* below VDD and the cascodes' sources at 0.26 V to 0.44 V. With the outputs and summing nodes
* alone, ss_3v3_m40c on the schematic and fs_3v3_m40c with the extracted parts fell to the
* transient fallback, which left the outputs near 1.84 V
.nodeset v(outp)=1.25 v(outn)=1.25 v(sump)=1.25 v(sumn)=1.25 v(cmc)=0.87
.nodeset v(xdut.xota.fn)={vdd-0.4} v(xdut.xota.fp)={vdd-0.4} v(xdut.xota.nn)=0.35 v(xdut.xota.np)=0.35
* With wire resistance, Newton's first attempt failed at the -40 C corners and spent 100 iterations before
* gmin stepping took over, once for every analysis, so gmin stepping starts at once
.options noopiter
{%- endmacro %}

{% macro open_paths() -%}
* Open the DC paths before a transient: an inductor would carry its operating-point current
* into the summing node throughout, and the ideal source upsets the time steps
alter rsumppath = 1e18
alter rsumnpath = 1e18
alter rcmcpath = 1e18
{%- endmacro %}

{% macro op_check(cm_limit_mv=50, sum_limit_mv=10) -%}
* Operating point, checked before anything else is read.
* The SC CMFB holds CMC at the output common mode plus VCMB - VCM, so the output common
* mode moves by as much as the sinks' gate voltage must move from VCMB to carry their
* current. With the OTA as sized that is at most 10 mV at any corner. A bias that no longer
* matches the CMFB's reference is a fault of the design, not of the bench: with the tail
* halved the sinks must carry 60 uA instead of 40 uA, and the common mode sits 55 mV to
* 72 mV from VCM. The 50 mV limit stays, so such a design stops here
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
