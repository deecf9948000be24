{#- Tian loop-gain probe #}

{% macro probe(driver_p, load_p, driver_n, load_n) -%}
* Tian probe at the loop break, injected in differential mode
* A 0 V source joins each driver to a named injection node, so the control lines can read it.
* Each voltage source has its positive node on the injection node, as the formula in the control lines needs.
Vtianwp {{ driver_p }} tian_xp 0
Vtianp tian_xp {{ load_p }} DC 0 AC 0
Itianp 0 tian_xp DC 0 AC 0
Vtianwn {{ driver_n }} tian_xn 0
Vtiann tian_xn {{ load_n }} DC 0 AC 0
Itiann 0 tian_xn DC 0 AC 0
{%- endmacro %}

{% macro control(f_start=1, f_stop=10e9, points_per_decade=20, f_dc=10, negative=False) -%}
{%- set sweep = "ac dec %d %g %g" % (points_per_decade, f_start, f_stop) -%}
{%- if not f_start <= f_dc < f_stop -%}
* Refuse a reading point outside the sweep
* The operating point keeps ngspice from adding its own error about a deck without analyses.
op
echo Error: the loop is read at {{ "%g" % f_dc }} Hz but swept from {{ "%g" % f_start }} to {{ "%g" % f_stop }} Hz
{%- else -%}
* Inject the voltage
alter vtianp acmag = 1
alter vtiann acmag = -1
alter itianp acmag = 0
alter itiann acmag = 0
{{ sweep }}
let tian_vx = (v(tian_xp) - v(tian_xn)) / 2
let tian_ix = (i(vtianp) - i(vtiann)) / 2
set tian_voltage_plot = $curplot

* Inject the current
alter vtianp acmag = 0
alter vtiann acmag = 0
alter itianp acmag = 1
alter itiann acmag = -1
{{ sweep }}
let tian_vx2 = (v(tian_xp) - v(tian_xn)) / 2
let tian_ix2 = (i(vtianp) - i(vtiann)) / 2

* Combine the injections by Tian's formula
* T = -1/(1 - 1/(2(Ix1 Vx2 - Vx1 Ix2) + Vx1 + Ix2)) from "Striving for small-signal stability" (Tian et al., 2001)
* The braces around the plot variable are needed, because ngspice reads $name.vector as one variable name.
let tian_vx1 = {$tian_voltage_plot}.tian_vx
let tian_ix1 = {$tian_voltage_plot}.tian_ix
let tian_loop = -1 / (1 - 1 / (2 * (tian_ix1 * tian_vx2 - tian_vx1 * tian_ix2) + tian_vx1 + tian_ix2))
let tian_db = db(tian_loop)
let tian_phase = cph(tian_loop) * 180 / pi

* Read the loop at f_dc
meas ac tian_dc_db find tian_db at={{ "%g" % f_dc }}
meas ac tian_dc_phase find tian_phase at={{ "%g" % f_dc }}
let tian_turns = floor((tian_dc_phase + 180) / 360)
let dc_loop_gain_db = tian_dc_db
let dc_loop_phase_deg = tian_dc_phase - 360 * tian_turns
print dc_loop_gain_db dc_loop_phase_deg
{%- if negative %}
if abs(dc_loop_phase_deg) > 90
  echo Error: the loop is positive at {{ "%g" % f_dc }} Hz, its phase is more than 90 degrees from 0
end
{%- endif %}

* Find the unity-gain frequency and phase margin
if tian_dc_db <= 0
  echo Error: the loop gain is below 1 at {{ "%g" % f_dc }} Hz and has no unity-gain frequency
else
  if vecmin(tian_db) > 0
    echo Error: the loop gain stays above 1 up to {{ "%g" % f_stop }} Hz
  else
    let tian_unwrapped = tian_phase - 360 * tian_turns
    meas ac tian_unity_hz when tian_db=0 fall=1 from={{ "%g" % f_dc }}
    meas ac tian_unity_phase find tian_unwrapped at=tian_unity_hz
    let unity_gain_mhz = tian_unity_hz / 1e6
    let phase_margin_deg = 180 + tian_unity_phase
    print unity_gain_mhz phase_margin_deg
  end
end
{%- endif %}
{%- endmacro %}
