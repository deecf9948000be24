Tekal switch bench: on-resistance and charge injection of the tgate cell
{%- import "ron.j2" as ron %}
{%- set switch = tgate.input %}
{%- set drop_v = 0.01 %}
{%- set step_v = 0.005 %}
* Input switch NMOS {{ switch.w_n_um }}/{{ switch.l_n_um }} um, PMOS {{ switch.w_p_um }}/{{ switch.l_p_um }} um,
* charging {{ switch.capacitor_ff }} fF; predicted peak {{ switch.ron_peak_ohm }} ohm at the slow corner.

* Supply and clocks, on until 2 ns, then open with 0.5 ns edges
Vvdd vdd 0 {vdd}
Vclk clk 0 PWL(0 {vdd} 2n {vdd} 2.5n 0)
Vclkb clkb 0 PWL(0 0 2n 0 2.5n {vdd})

* On-resistance with {{ drop_v * 1000 }} mV across the switch
Vin a 0 0
Vdrop a b {{ drop_v }}
Xron a b clk clkb vdd 0 tgate

* Charge injection onto the hold capacitor at mid-scale
Vhold h 0 1.25
Xinj h s clk clkb vdd 0 tgate
Chold s 0 {{ switch.capacitor_ff }}f

.control
{{ ron.sweep("vin", "a", "vdrop", drop_v, step_v) }}
write ron.raw ron

* Pick fixed inputs by index, since the last point misses 2.5 V by a rounding error and meas at= fails there
{%- for label, volts in (("0v0", 0.0), ("1v25", 1.25), ("2v5", 2.5)) %}
let ron_{{ label }}_ohm = ron[{{ (volts / step_v) | round | int }}]
{%- endfor %}
print ron_0v0_ohm ron_1v25_ohm ron_2v5_ohm

* Open the switch and compare the held voltage before and after
tran 5p 8n
meas tran v_hold_before_v find v(s) at=1.5n
meas tran v_hold_after_v find v(s) at=7n
let q_inj_fc = (v_hold_after_v - v_hold_before_v) * {{ switch.capacitor_ff }}
print q_inj_fc
.endc
.end
