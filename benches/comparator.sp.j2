Tekal comparator bench: offset, delay and kickback of the preamplifier and latch
{%- import "comparator.j2" as measure %}
{%- set period_ns = 1e9 / spec.converter.fs_max_hz %}
{%- set phases = spec.phases %}
{%- set high_ns = period_ns / 2 %}
{%- set first_ns = 5 %}
{%- set p2_after_ns = phases.p1_ns - phases.lclk_ns + phases.gap_ns %}
{%- set read_after_ns = high_ns - 5 %}
{%- set stair_mv = 2.5 %}
{%- set stair_steps = 17 %}
{%- set stair_low_mv = -stair_mv * (stair_steps - 1) / 2 %}
{%- set margin_mv = 0.5 %}
{%- set bisections = 12 %}
{%- set history_uv = 50 %}
{%- set history_bisections = 7 %}
{%- set coarse_step = "1n" %}
{%- set fine_ns = 0.05 %}
{%- set fine_count = 51 %}
{%- set settle_ns = 5 %}
{%- set approach_uv = preamp.targets.step_uv %}
{%- set beyond_uv = 12.2 %}
{%- set window_ns = preamp.targets.window_ns %}
{%- set r_closed = ota.predicted.slow.r_closed_ohm %}
{%- set c_load = ota.predicted.slow.c_o_ff - ota.load.c_preamp_ff %}
{%- macro fire(index) %}{{ "%.4f" % (first_ns + index * period_ns) }}{% endmacro %}
{%- macro decide(delta) %}
alter vdelta dc = {{ delta }}
tran {{ coarse_step }} {{ "%.4f" % (first_ns + period_ns + settle_ns) }}n 0 {{ coarse_step }}
meas tran decision find v(d) at={{ "%.4f" % (first_ns + period_ns + settle_ns) }}n
{%- endmacro %}
{%- macro bisect(trials) %}
{%- for trial in range(trials) %}
let middle = ($low + $high) / 2
set middle = $&middle
{{ decide("$middle") }}
if decision gt $half
  set high = $middle
else
  set low = $middle
end
{%- endfor %}
{%- endmacro %}
{%- macro p2(index) %}{{ "%.4f" % (first_ns + index * period_ns + p2_after_ns) }}{% endmacro %}
* Preamplifier gain {{ preamp.predicted.slow.gain }} predicted at {{ preamp.predicted.slow.process }}; latch clock {{ "%.4g" % period_ns }} ns.
* The latch fires {{ phases.lclk_ns }} ns into P1, and its input moves from the start of the next P2, {{ p2_after_ns }} ns after
* the firing, as the integrator's output does in the modulator's phase timing.

* Supply, bias and power-down
Vvdd vdd 0 {vdd}
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias {{ preamp.currents.ibias_ua }}u
Vpd pd 0 0

* Differential input around the OTA output common mode: a staircase, or a level approached from
* {{ approach_uv }} uV away and in the delay run moved {{ beyond_uv }} uV beyond the trip point after a 0 and then below
* the trip point after a 1, each change at a P2 start.
* The level is the bracket's lower end plus a distance into it, in two sources, because ngspice carries a number
* from one analysis to the next as text with six digits, too few for a level of 20 mV to 0.1 uV.
.param stair=1 approach={{ "%.6g" % (-approach_uv * 1e-6) }} beyond=0 after_one=0 clocked=1
Vcm cm 0 1.25
Vstair vs 0 PWL(0 {stair*({{ "%.6g" % (stair_low_mv * 1e-3) }})}
{%- for step in range(1, stair_steps) %}
+ {{ p2(step - 1) }}n {stair*({{ "%.6g" % ((stair_low_mv + (step - 1) * stair_mv) * 1e-3) }})} {{ "%.4f" % (first_ns + (step - 1) * period_ns + p2_after_ns + 0.1) }}n {stair*({{ "%.6g" % ((stair_low_mv + step * stair_mv) * 1e-3) }})}
{%- endfor %})
Vstep vt vs PWL(0 {(1-stair)*approach} {{ p2(0) }}n {(1-stair)*approach}
+ {{ "%.4f" % (first_ns + p2_after_ns + 0.1) }}n {(1-stair)*beyond} {{ p2(1) }}n {(1-stair)*beyond}
+ {{ "%.4f" % (first_ns + period_ns + p2_after_ns + 0.1) }}n {(1-stair)*(after_one-beyond)})
Vlevel vl vt 0
Vdelta vd vl 0
Esp sp cm vd 0 0.5
Esn sn cm vd 0 -0.5

* Integrator output impedance: the OTA's closed-loop output resistance and its load without the preamplifier,
* from design/ota.toml at {{ ota.predicted.slow.process }} and {{ ota.predicted.slow.temperature_c }} C
Rout_p sp inp {{ "%.4g" % r_closed }}
Rout_n sn inn {{ "%.4g" % r_closed }}
Cload_p inp 0 {{ "%.4g" % c_load }}f
Cload_n inn 0 {{ "%.4g" % c_load }}f

* Latch clock, first fired at {{ first_ns }} ns on inputs settled by the operating point, then at 12 MHz
Vclk clk 0 PULSE(0 {vdd*clocked} {{ first_ns }}n 0.2n 0.2n {{ "%.4f" % (high_ns - 0.2) }}n {{ "%.4f" % period_ns }}n)

* Fine time steps for 2.5 ns from the second and third latch firings, forced by the corners of a source that drives
* nothing but its resistor. The bisection and the delay run then resolve each decision with the same steps:
* with a 1 ns step limit in the bisection and 0.05 ns in the delay run, the two trip points differed by more
* than 12.2 uV at some corners, and the delay run decided the wrong way.
{%- set fine_points = [] %}
{%- for index in range(1, 3) %}
{%- for point in range(fine_count) %}
{%- set _ = fine_points.append((first_ns + index * period_ns - 0.1 + point * fine_ns, point % 2)) %}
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

* Integrate with Gear's method and give every node 1 aF to ground. The extracted comparator of commit 2e6e3c3
* stopped with the time step too small at the bias node just after a firing in 2 of its 61 runs with Gear's
* method alone, and in 1 with the trapezoidal rule and the shunt capacitance; with both, none of those 61 runs
* and none of 56 more seeds stopped. 1 aF is under a thousandth of the 3.75 fF of wiring on each regenerating node.
.options method=gear cshunt=1e-18

* Start every transient with the last decision 0. The output latch is bistable, and an operating point left to
* itself can settle at its metastable point, which made repeated trials at one level decide differently.
.ic v(d)=0 v(db)={vdd}

.control
* Staircase: one decision a step, which must flip exactly once
tran {{ coarse_step }} {{ "%.4f" % (first_ns + (stair_steps - 1) * period_ns + read_after_ns + 1) }}n 0 {{ coarse_step }}
let vdd_v = vecmax(v(vdd))
let half = vdd_v / 2
set half = $&half
set vdd_v = $&vdd_v
{%- for step in range(stair_steps) %}
meas tran stair_{{ step }} find v(d) at={{ "%.4f" % (first_ns + step * period_ns + read_after_ns) }}n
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

* Bracket the trip point between the last step that decided 0 and the first that decided 1, widened by
* {{ margin_mv }} mV each way, as the staircase's decisions follow a {{ stair_mv }} mV step and not the trials' approach
let bracket_low = 1e-3 * (offset_stair_mv - {{ stair_mv / 2 + margin_mv }})
let bracket_high = 1e-3 * (offset_stair_mv + {{ stair_mv / 2 + margin_mv }})
let bracket_width = bracket_high - bracket_low
set bracket_low = $&bracket_low
set bracket_width = $&bracket_width
set low = 0
set high = $bracket_width

* Bisection in the same sample. Each trial decides once at {{ approach_uv }} uV below its level, which decides 0,
* and then again at the level, {{ "%.4g" % (period_ns - p2_after_ns) }} ns after the input reached it, as the delay run does.
* alter moves the level without reloading the circuit, so the sample keeps its mismatch as it would under
* alterparam, and no trial pays for a reload.
alterparam stair = 0
reset
alter vlevel dc = $bracket_low
{{ bisect(bisections) }}

* A bracket that kept an end of its first one must see the other decision at that end, or the trip point
* lies outside it
let trip = ($low + $high) / 2
let offset_mv = 1e3 * ($bracket_low + trip)
let offset_bracket_uv = 1e6 * ($high - $low)
print offset_mv offset_bracket_uv
set trip = $&trip
if $low le 0
{{ decide("0") }}
  if decision gt $half
    echo Error: every bisection trial decided 1, and so did the lower end of the bracket, so the trip point lies below the bracket from the staircase
  end
end
if $high ge $bracket_width
{{ decide("$bracket_width") }}
  if decision lt $half
    echo Error: every bisection trial decided 0, and so did the upper end of the bracket, so the trip point lies above the bracket from the staircase
  end
end

* Trip point after a decision of 1, which the third firing of the delay run follows: each trial decides once
* {{ approach_uv }} uV above its level, which decides 1, and then at the level, within {{ history_uv }} uV of the trip point after a 0
alterparam approach = {{ "%.6g" % (approach_uv * 1e-6) }}
reset
alter vlevel dc = $bracket_low
let low = $trip - {{ "%.6g" % (history_uv * 1e-6) }}
let high = $trip + {{ "%.6g" % (history_uv * 1e-6) }}
set low = $&low
set high = $&high
set history_low = $&low
set history_high = $&high
{{ bisect(history_bisections) }}
if $low le $history_low
{{ decide("$history_low") }}
  if decision gt $half
    echo Error: the trip point after a 1 lies more than {{ history_uv }} uV below the one after a 0
  end
end
if $high ge $history_high
{{ decide("$history_high") }}
  if decision lt $half
    echo Error: the trip point after a 1 lies more than {{ history_uv }} uV above the one after a 0
  end
end
let history = ($low + $high) / 2 - $trip
let history_uv = 1e6 * history
let history_bracket_uv = 1e6 * ($high - $low)
print history_uv history_bracket_uv
set history = $&history

* Delay {{ beyond_uv }} uV beyond each trip point: the first firing decides 0, the second 1 and the third 0
alterparam approach = {{ "%.6g" % (-approach_uv * 1e-6) }}
alterparam beyond = {{ beyond_uv }}u
alterparam after_one = $history
reset
alter vlevel dc = $bracket_low
alter vdelta dc = $trip
tran {{ coarse_step }} {{ "%.4f" % (first_ns + 2 * period_ns + settle_ns) }}n 0 {{ coarse_step }}
{{ measure.delay("clk", "d", "db", "$half", first_ns, period_ns, settle_ns) }}

* Kickback: the largest move of either input pin after the latch fires, from its value at the edge until
* the input moves at the start of P2
let fire = {{ fire(1) }}e-9
let fire_index = vecmax((time le fire) * vector(length(time)))
let after = (time ge fire) * (time le {{ "%.4f" % (first_ns + period_ns + p2_after_ns - 0.1) }}e-9)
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

* Supply current over the period after the first firing, IBIAS included
meas tran i_vdd avg i(vvdd) from={{ fire(0) }}n to={{ fire(1) }}n
let i_on_ua = 1e6 * (-i_vdd + {{ preamp.currents.ibias_ua }}e-6)
print i_on_ua

* Preamplifier settling with the latch held in reset: the fraction of a {{ approach_uv }} uV step up from the trip
* point that its output has made {{ window_ns }} ns after the step, against the change between the two operating points
alterparam clocked = 0
alterparam approach = 0
alterparam beyond = {{ "%.6g" % (approach_uv * 1e-6) }}
alterparam after_one = 0
reset
let level_high = $trip + {{ "%.6g" % (approach_uv * 1e-6) }}
set level_high = $&level_high
alter vlevel dc = $bracket_low
alter vdelta dc = $level_high
op
let out_high = v(xdut.lp) - v(xdut.ln)
set out_high = $&out_high
alter vdelta dc = $trip
op
let out_low = v(xdut.lp) - v(xdut.ln)
set out_low = $&out_low
tran 0.5n {{ "%.4f" % (first_ns + p2_after_ns + window_ns + 1) }}n 0 0.5n
meas tran out_window_p find v(xdut.lp) at={{ "%.4f" % (first_ns + p2_after_ns + 0.05 + window_ns) }}n
meas tran out_window_n find v(xdut.ln) at={{ "%.4f" % (first_ns + p2_after_ns + 0.05 + window_ns) }}n
let preamp_settled = (out_window_p - out_window_n - $out_low) / ($out_high - $out_low)
print preamp_settled
alterparam beyond = 0
alterparam approach = {{ "%.6g" % (-approach_uv * 1e-6) }}
alterparam clocked = 1
reset
alter vdelta dc = 0

* Second method: the preamplifier's output crosses zero in a DC sweep of the level with the latch in
* reset; the step source stands at -{{ approach_uv }} uV at DC, which is added back
dc vlevel -30m 30m 200u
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
