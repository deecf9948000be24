Operating-point check on ideal sources
{%- import "integrator_dc.j2" as dc %}
* The check of the loopgain and noise benches, on nodes that ideal sources set.
Vvcm vcm 0 1.25
Voutp outp 0 {{ 1.25 + cm_mv / 1000 }}
Voutn outn 0 {{ 1.25 + cm_mv / 1000 }}
Vsump sump 0 {{ 1.25 + cm_mv / 1000 + sump_mv / 1000 }}
Vsumn sumn 0 {{ 1.25 + cm_mv / 1000 + sumn_mv / 1000 }}
R1 outp 0 1k
.control
{{ dc.op_check() }}
.endc
.end
