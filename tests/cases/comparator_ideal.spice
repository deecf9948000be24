* Ideal comparator for the comparator bench's own tests, written for them: a known trip point and no circuit.
* The trip point may move by shift after 300 ns and lie lower by hysteresis after a decision of 1, and the amplified
* difference may lag by one pole of time constant tau.
.subckt comparator INP INN CLK D DB IBIAS PD VDD VSS offset=0 gain=100 shift=0 hysteresis=0 tau=1p
Rbias IBIAS VSS 100k
Blpx LPX VSS V = 1.5 + {gain} * (v(INP) - v(INN) - {offset} - (time > 300n ? {shift} : 0) + {hysteresis} * v(QA) / 3)
Rlp LPX LP 1k
Clp LP VSS {tau / 1k}
Bln LN VSS V = 1.5
Bcmp CMP VSS V = (v(LP) - v(LN) > 0) ? 3 : 0
Aadc [CMP CLK] [CMP_D CLK_D] adc
Aff CMP_D CLK_D NULL NULL Q QB flop
Adac [Q QB] [QA QBA] dac
Bd D VSS V = v(PD) > 1.5 ? 0 : v(QA)
Bdb DB VSS V = v(PD) > 1.5 ? 3 : v(QBA)
.model adc adc_bridge(in_low=1.4 in_high=1.6)
.model flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model dac dac_bridge(out_low=0 out_high=3 t_rise=0.2n t_fall=0.2n)
.ends comparator
