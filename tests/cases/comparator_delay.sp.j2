Tekal comparator delay replay: a clock and outputs drawn with known delays through the bench's measurement
{%- import "comparator.j2" as measure %}
{%- set period_ns = 83.3333 %}
{%- set first_ns = 5 %}
{%- set edge_ns = 0.2 %}
{%- set settle_ns = 5 %}
* The clock first rises at {{ first_ns }} ns. D and DB hold the first decision, 0, and then follow the drawn
* points, each a time in ns after the clock's crossing in the second or third period and a level.
Vclk clk 0 PULSE(0 3 {{ first_ns }}n {{ edge_ns }}n {{ edge_ns }}n {{ period_ns / 2 - edge_ns }}n {{ period_ns }}n)
{%- macro pwl(start, points) %}
{%- for cycle, after_ns, level in points %}
+ {{ "%.4f" % (first_ns + cycle * period_ns + edge_ns / 2 + after_ns) }}n {{ level }}
{%- endfor %}
{%- endmacro %}
Vd d 0 PWL(0 0{{ pwl(0, d_points) }})
Vdb db 0 PWL(0 3{{ pwl(3, db_points) }})

.control
tran 10p {{ first_ns + 2 * period_ns + settle_ns }}n 0 10p
{{ measure.delay("clk", "d", "db", 1.5, first_ns, period_ns, settle_ns) }}
.endc
.end
