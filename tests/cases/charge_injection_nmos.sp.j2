Tekal charge injection of the tgate's NMOS alone, onto the switch bench's hold capacitor
* NMOS {{ w_n_um }}/{{ l_n_um }} um from {{ input_v }} V onto {{ capacitor_ff }} fF, with the switch bench's clock.

* Clock, on until 2 ns, then open with a 0.5 ns edge
Vclk clk 0 PWL(0 {vdd} 2n {vdd} 2.5n 0)

* Switch between the input and the hold capacitor
Vhold h 0 {{ input_v }}
XMN h clk s 0 sg13_hv_nmos w={{ w_n_um }}u l={{ l_n_um }}u ng=1 m=1
Chold s 0 {{ capacitor_ff }}f

.control
* Read the device at the closed switch's bias
op
let vth_v = @n.xmn.nsg13_hv_nmos[vth]
let vgs_v = @n.xmn.nsg13_hv_nmos[vgs]
let vsb_v = @n.xmn.nsg13_hv_nmos[vsb]
let cgdol_ff = 1e15 * @n.xmn.nsg13_hv_nmos[cgdol]
let cgsol_ff = 1e15 * @n.xmn.nsg13_hv_nmos[cgsol]
print vth_v vgs_v vsb_v cgdol_ff cgsol_ff

* Open the switch and compare the held voltage before and after
tran 5p 8n
meas tran v_hold_before_v find v(s) at=1.5n
meas tran v_hold_after_v find v(s) at=7n
let q_inj_fc = (v_hold_after_v - v_hold_before_v) * {{ capacitor_ff }}
print q_inj_fc
.endc
.end
