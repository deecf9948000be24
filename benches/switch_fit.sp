Tekal switch fit: triode conductance of single HV devices
* Not a signoff bench. `python -m tekal.sizing.switch fit` adds the models, temperature,
* vdd and the sizes below for the corner of spec/modulator.toml [switch], runs it in a
* folder of its own and fits the long-channel model to nmos.txt and pmos.txt.

* NMOS with its bulk at ground, source at vsb and 10 mV across
XMN dn gn sn 0 sg13_hv_nmos w={w_n} l={l_n} ng=1 m=1
Vsbn sn 0 0
Vgsn gn sn 0
Vdsn dn sn 0.01

* PMOS with its bulk at vdd, source vbs below it and 10 mV across
XMP dp gp sp bp sg13_hv_pmos w={w_p} l={l_p} ng=1 m=1
Vbp bp 0 {vdd}
Vbsp bp sp 0
Vsgp sp gp 0
Vsdp sp dp 0.01

.control
* Sweep the gate drive at each body bias, past any corner's supply
dc vgsn 0 3.3 0.05 vsbn 0 3.0 0.25
let g = -i(vdsn) / 0.01
let vsb = v(sn)
wrdata nmos.txt g vsb
dc vsgp 0 3.3 0.05 vbsp 0 3.0 0.25
let g = -i(vsdp) / 0.01
let vbs = v(bp) - v(sp)
wrdata pmos.txt g vbs
.endc
.end
