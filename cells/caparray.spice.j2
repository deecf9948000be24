* Integrator capacitor array, both sides, in a ring of dummy units
{%- set unit = "cap_cmim w=%gu l=%gu" % (capunit.unit.w_um, capunit.unit.l_um) %}
.subckt caparray CINP_T CINP_B CREFP_T CREFP_B CINTP_T CINTP_B CINN_T CINN_B CREFN_T CREFN_B CINTN_T CINTN_B VSS
XCINP CINP_T CINP_B {{ unit }} m=2
XCREFP CREFP_T CREFP_B {{ unit }} m=4
XCINTP CINTP_T CINTP_B {{ unit }} m=10
XCINN CINN_T CINN_B {{ unit }} m=2
XCREFN CREFN_T CREFN_B {{ unit }} m=4
XCINTN CINTN_T CINTN_B {{ unit }} m=10
XDUM VSS VSS {{ unit }} m=28
.ends caparray
