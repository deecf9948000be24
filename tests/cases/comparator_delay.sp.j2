Tekal comparator delay replay: a clock and outputs drawn with known delays through the bench's measurement
{%- import "comparator.j2" as measure %}
{%- set period_ns = 83.3333 %}
{%- set window_ns = 30 %}
{%- set edge_ns = 0.2 %}
* The clock rises at {{ window_ns }} ns into each period. D and DB hold the first decision, 0, then move
* {{ rise_ns }} ns after the second period's clock edge and {{ fall_ns }} ns after the third's, each as a 0.2 ns ramp
* centred on its crossing; an output listed in stuck never moves.
Vclk clk 0 PULSE(0 3 {{ window_ns }}n {{ edge_ns }}n {{ edge_ns }}n {{ period_ns / 2 - edge_ns }}n {{ period_ns }}n)
{%- set up = period_ns + window_ns + edge_ns / 2 + rise_ns %}
{%- set down = 2 * period_ns + window_ns + edge_ns / 2 + fall_ns %}
{%- set d_high = 0 if "d" in stuck else 3 %}
{%- set db_low = 3 if "db" in stuck else 0 %}
Vd d 0 PWL(0 0 {{ up - 0.1 }}n 0 {{ up + 0.1 }}n {{ d_high }} {{ down - 0.1 }}n {{ d_high }} {{ down + 0.1 }}n 0)
Vdb db 0 PWL(0 3 {{ up - 0.1 }}n 3 {{ up + 0.1 }}n {{ db_low }} {{ down - 0.1 }}n {{ db_low }} {{ down + 0.1 }}n 3)

.control
tran 10p {{ 2 * period_ns + window_ns + 10 }}n 0 10p
{{ measure.delay("clk", "d", "db", 1.5, period_ns) }}
.endc
.end
