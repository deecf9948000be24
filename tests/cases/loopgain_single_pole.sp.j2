Tekal loop-gain test: ideal fully differential single-pole amplifier with capacitive feedback
{%- import "tian.j2" as tian %}
{%- set inverting, noninverting = ("sp", "sn") if feedback == "negative" else ("sn", "sp") %}

* Amplifier, gm/2 from the differential input on each side, so the half circuit sees gm
Gp 0 op {{ noninverting }} {{ inverting }} {{ gm / 2 }}
Rop op 0 {{ r_o }}
Clp op 0 {{ c_l }}
Gn 0 on {{ inverting }} {{ noninverting }} {{ gm / 2 }}
Ron on 0 {{ r_o }}
Cln on 0 {{ c_l }}

* Feedback and sampling capacitors
Cfp fp sp {{ c_f_p }}
Csp sp 0 {{ c_s }}
Cfn fn sn {{ c_f_n }}
Csn sn 0 {{ c_s }}

* DC paths from the summing nodes, taken to the plates so the break cuts every loop
Lp sp fp 1e12
Ln sn fn 1e12

{{ tian.probe("op", "fp", "on", "fn") }}

.control
{{ tian.control(f_stop=f_stop, f_dc=f_dc, negative=negative | default(false)) }}
.endc
.end
