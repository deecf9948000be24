Tekal loop-gain test: ideal fully differential two-pole amplifier with capacitive feedback
{%- import "tian.j2" as tian %}

* Input stage, gain g1 R1 with its pole at R1 C1
G1p 0 mp sn sp {{ stage_gm / 2 }}
R1p mp 0 {{ stage_r }}
C1p mp 0 {{ stage_c }}
G1n 0 mn sp sn {{ stage_gm / 2 }}
R1n mn 0 {{ stage_r }}
C1n mn 0 {{ stage_c }}

* Output stage, gm/2 from the differential input stage output on each side
Gp 0 op mp mn {{ gm / 2 }}
Rop op 0 {{ r_o }}
Clp op 0 {{ c_l }}
Gn 0 on mn mp {{ gm / 2 }}
Ron on 0 {{ r_o }}
Cln on 0 {{ c_l }}

* Feedback and sampling capacitors
Cfp fp sp {{ c_f }}
Csp sp 0 {{ c_s }}
Cfn fn sn {{ c_f }}
Csn sn 0 {{ c_s }}

* DC paths from the summing nodes, taken to the plates so the break cuts every loop
Lp sp fp 1e12
Ln sn fn 1e12

{{ tian.probe("op", "fp", "on", "fn") }}

.control
{{ tian.control() }}
.endc
.end
