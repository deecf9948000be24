Tekal comparator bench: offset, delay and kickback of the preamplifier and latch
{%- import "comparator.j2" as measure %}
{%- set period_ns = 1e9 / spec.converter.fs_max_hz %}
{%- set window_ns = preamp.targets.window_ns %}
{%- set high_ns = period_ns / 2 %}
{%- set read_ns = window_ns + high_ns - 5 %}
{%- set stair_mv = 2.5 %}
{%- set stair_steps = 17 %}
{%- set stair_low_mv = -stair_mv * (stair_steps - 1) / 2 %}
{%- set bisections = 9 %}
{%- set coarse_step = "1n" %}
{%- set fine_ns = 0.05 %}
{%- set fine_count = 51 %}
{%- set settle_ns = 10 %}
{%- set approach_uv = preamp.targets.step_uv %}
{%- set beyond_uv = 12.2 %}
{%- set r_closed = ota.predicted.slow.r_closed_ohm %}
{%- set c_load = ota.predicted.slow.c_o_ff - ota.load.c_preamp_ff %}
* Preamplifier gain {{ preamp.predicted.slow.gain }} predicted at {{ preamp.predicted.slow.process }}; latch clock {{ "%.4g" % period_ns }} ns,
* fired {{ window_ns }} ns after each input step, at the end of the preamplifier's window.

* Supply, bias and power-down
Vvdd vdd 0 {vdd}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias {{ preamp.currents.ibias_ua }}u
Vpd pd 0 0

* Differential input around the OTA output common mode: a staircase, then a level that is stepped
* {{ approach_uv }} uV up to it, and {{ beyond_uv }} uV beyond it each way in the delay run
.param stair=1 edge={{ "%.4f" % period_ns }}n beyond=0
Vcm cm 0 1.25
Vstair vs 0 PWL(0 {stair*({{ "%.6g" % (stair_low_mv * 1e-3) }})}
{%- for step in range(1, stair_steps) %}
+ {{ "%.4f" % (step * period_ns) }}n {stair*({{ "%.6g" % ((stair_low_mv + (step - 1) * stair_mv) * 1e-3) }})} {{ "%.4f" % (step * period_ns + 0.1) }}n {stair*({{ "%.6g" % ((stair_low_mv + step * stair_mv) * 1e-3) }})}
{%- endfor %})
Vstep vt vs PWL(0 {(1-stair)*({{ "%.6g" % (-approach_uv * 1e-6) }})} {edge} {(1-stair)*({{ "%.6g" % (-approach_uv * 1e-6) }})}
+ {edge+0.1n} {(1-stair)*beyond} {edge+{{ "%.4f" % period_ns }}n} {(1-stair)*beyond}
+ {edge+{{ "%.4f" % (period_ns + 0.1) }}n} {-(1-stair)*beyond})
Vlevel vd vt 0
Esp sp cm vd 0 0.5
Esn sn cm vd 0 -0.5

* Integrator output impedance: the OTA's closed-loop output resistance and its load without the preamplifier,
* from design/ota.toml at {{ ota.predicted.slow.process }} and {{ ota.predicted.slow.temperature_c }} C
Rout_p sp inp {{ "%.4g" % r_closed }}
Rout_n sn inn {{ "%.4g" % r_closed }}
Cload_p inp 0 {{ "%.4g" % c_load }}f
Cload_n inn 0 {{ "%.4g" % c_load }}f

* Latch clock, low for the first {{ window_ns }} ns of every period
Vclk clk 0 PULSE(0 {vdd} {{ window_ns }}n 0.2n 0.2n {{ "%.4f" % (high_ns - 0.2) }}n {{ "%.4f" % period_ns }}n)

* Fine time steps for 2.5 ns from the second and third latch firings, forced by the corners of a source that drives
* nothing but its resistor. The bisection and the delay run then resolve each decision with the same steps:
* with a 1 ns step limit in the bisection and 0.05 ns in the delay run, the two trip points differed by more
* than 12.2 uV at some corners, and the delay run decided the wrong way.
{%- set fine_points = [] %}
{%- for fire in range(1, 3) %}
{%- for point in range(fine_count) %}
{%- set _ = fine_points.append((fire * period_ns + window_ns - 0.1 + point * fine_ns, point % 2)) %}
{%- endfor %}
{%- endfor %}
Vfine fine 0 PWL(0 0
{%- for time, level in fine_points %}
+ {{ "%.4f" % time }}n {{ level }}
{%- endfor %})
Rfine fine 0 1k

Xdut inp inn clk d db ibias pd vdd 0 comparator
Cd d 0 {{ latch.targets.load_ff }}f
Cdb db 0 {{ latch.targets.load_ff }}f

* Start every transient with the last decision 0. The output latch is bistable, and an operating point left to
* itself can settle at its metastable point, which made repeated trials at one level decide differently.
.ic v(d)=0 v(db)={vdd}

.control
* Staircase: one decision a step, which must flip exactly once
tran {{ coarse_step }} {{ "%.4f" % (stair_steps * period_ns) }}n 0 {{ coarse_step }}
let vdd_v = vecmax(v(vdd))
let half = vdd_v / 2
set half = $&half
set vdd_v = $&vdd_v
{%- for step in range(stair_steps) %}
meas tran stair_{{ step }} find v(d) at={{ "%.4f" % (step * period_ns + read_ns) }}n
{%- endfor %}
let stair_ones = 0
let stair_flips = 0
{%- for step in range(stair_steps) %}
let stair_ones = stair_ones + (stair_{{ step }} gt $half)
{%- if step > 0 %}
let stair_flips = stair_flips + ((stair_{{ step }} gt $half) ne (stair_{{ step - 1 }} gt $half))
{%- endif %}
{%- endfor %}
print stair_ones stair_flips
if stair_flips ne 1
  echo Error: the staircase decisions flipped $&stair_flips times instead of once
end
if stair_0 gt $half
  echo Error: the staircase decided 1 at its lowest step, so the trip point lies below {{ stair_low_mv }} mV or the decision has the wrong sense
end
if stair_{{ stair_steps - 1 }} lt $half
  echo Error: the staircase decided 0 at its highest step, so the trip point lies above {{ -stair_low_mv }} mV or the decision has the wrong sense
end
let stair_first = {{ stair_steps }} - stair_ones
let offset_stair_mv = {{ stair_low_mv }} + {{ stair_mv }} * (stair_first - 0.5)
print offset_stair_mv
let low = 1e-3 * (offset_stair_mv - {{ stair_mv }})
let high = 1e-3 * (offset_stair_mv + {{ stair_mv }})
set low = $&low
set high = $&high

* Bisection in the same sample. Each trial holds {{ approach_uv }} uV below its level for one period, which
* decides 0, and then steps up to the level, as the delay run does: the decision after a decision trips some
* 20 uV higher than one from a settled start at -40 C on the extracted comparator. alter moves the level
* without reloading the circuit, so the sample keeps its mismatch as it would under alterparam, and no trial
* pays for a reload.
alterparam stair = 0
reset
{%- for trial in range(bisections) %}
let middle = ($low + $high) / 2
set middle = $&middle
alter vlevel dc = $middle
tran {{ coarse_step }} {{ "%.4f" % (period_ns + window_ns + settle_ns + 1) }}n 0 {{ coarse_step }}
meas tran decision find v(d) at={{ "%.4f" % (period_ns + window_ns + settle_ns) }}n
if decision gt $half
  set high = $middle
else
  set low = $middle
end
{%- endfor %}

let trip = ($low + $high) / 2
let offset_mv = 1e3 * trip
let offset_bracket_uv = 1e6 * ($high - $low)
print offset_mv offset_bracket_uv
set trip = $&trip

* Delay {{ beyond_uv }} uV beyond the trip point: the first period decides 0, the second 1 and the third 0
alterparam beyond = {{ beyond_uv }}u
reset
alter vlevel dc = $trip
tran {{ coarse_step }} {{ "%.4f" % (2 * period_ns + window_ns + settle_ns) }}n 0 {{ coarse_step }}
{{ measure.delay("clk", "d", "db", "$half", period_ns) }}

* Kickback: the largest move of either input pin after the latch fires, from its value at the edge
let fire = {{ "%.4f" % (period_ns + window_ns) }}e-9
let fire_index = vecmax((time le fire) * vector(length(time)))
let after = (time ge fire) * (time le fire + {{ "%.4f" % high_ns }}e-9)
let kick_p = after * (v(inp) - v(inp)[fire_index])
let kick_n = after * (v(inn) - v(inn)[fire_index])
let kickback_mv = 1e3 * max(vecmax(abs(kick_p)), vecmax(abs(kick_n)))
print kickback_mv
{%- if long %}

* The first stage's gate-drain and gate-source nodes at the moment of the largest move of INP, for the
* charge-sharing check in the tests
let kick_index = vecmax((abs(kick_p) ge vecmax(abs(kick_p))) * vector(length(time)))
let kick_inp_uv = 1e6 * kick_p[kick_index]
let kick_drain_uv = 1e6 * (v(xdut.xpre.a1n)[kick_index] - v(xdut.xpre.a1n)[fire_index])
let kick_tail_uv = 1e6 * (v(xdut.xpre.t1)[kick_index] - v(xdut.xpre.t1)[fire_index])
let kick_time_ns = 1e9 * (time[kick_index] - fire)
print kick_inp_uv kick_drain_uv kick_tail_uv kick_time_ns
{%- endif %}

* Supply current over the second period, IBIAS included
meas tran i_vdd avg i(vvdd) from={{ "%.4f" % period_ns }}n to={{ "%.4f" % (2 * period_ns) }}n
let i_on_ua = 1e6 * (-i_vdd + {{ preamp.currents.ibias_ua }}e-6)
print i_on_ua

* Second method: the preamplifier's output crosses zero in a DC sweep of the level with the latch in
* reset; the step source stands at -{{ approach_uv }} uV at DC, which is added back
dc vlevel -30m 30m 100u
let preamp_out = v(xdut.lp) - v(xdut.ln)
meas dc level_dc_v when preamp_out=0 cross=1
let offset_dc_mv = 1e3 * (level_dc_v - {{ "%.6g" % (approach_uv * 1e-6) }})
print offset_dc_mv

* Power-down: latch held, bias off; IBIAS still flows, to VSS, and is not counted
alter vpd dc = $vdd_v
op
let i_pd_na = -1e9 * i(vvdd)
print i_pd_na
let pd_d_v = v(d)
let pd_db_v = v(db)
print pd_d_v pd_db_v
if pd_d_v gt $half
  echo Error: D is not held low in power-down
end
.endc
.end
