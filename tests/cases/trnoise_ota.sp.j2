Tekal stepping-noise test: the OTA's output noise in its integrating-phase loop, from .noise and from a stepping source
{%- import "stepping.j2" as stepping %}
{%- import "integrator_dc.j2" as dc %}
.option seed=1

* Supply, common mode and bias
Vvdd vdd 0 {vdd}
Vvcm vcm 0 1.25
Ibias vdd ibias {{ ibias_ua }}u
Vpd pd 0 0

* Amplifier: SUMP drives the input that lowers OUTP, so C_int closes a negative loop
XOTA sumn gate outp outn cmc vcmb ibias pd vdd 0 ota

* C_in + C_ref from VCM, C_int and the load
Csp sump vcm {{ sampling_ff }}f
Csn sumn vcm {{ sampling_ff }}f
Cintp outp sump {{ integrating_ff }}f
Cintn outn sumn {{ integrating_ff }}f
Clp outp 0 {{ load_ff }}f
Cln outn 0 {{ load_ff }}f

* Stepping source in series with the gate, where the OTA's own input noise sits, behind an AC
* source for the closed-loop gain. Its rms sits on the node sigma, which the control block sets
* once the gain is known.
Vinject inject sump dc 0 ac 1
{{ stepping.source("noise", "gate", "inject", scale ~ " * V(sigma)", step_ns, delay_ns) }}
Vsigma sigma 0 dc 0

* DC paths for the capacitor-only nodes
Lsump sump outp 1e15
Lsumn sumn outn 1e15
Bcmc cmc_dc 0 V = V(vcmb) + (V(outp) + V(outn)) / 2 - V(vcm)
Lcmc cmc cmc_dc 1e15
.nodeset v(outp)=1.25 v(outn)=1.25 v(sump)=1.25 v(sumn)=1.25

.control
{{ dc.op_check() }}

* Closed-loop gain from the gate source, well below the loop's bandwidth
ac lin 1 {{ gain_hz }} {{ gain_hz }}
let closed_loop_gain = mag(v(outp) - v(outn))
print closed_loop_gain
set gain = "$&closed_loop_gain"

* Differential output noise from 1 Hz to far past the loop's bandwidth
unset sqrnoise
noise v(outp,outn) vinject dec 20 1 {{ noise_stop_hz }}
setplot noise2
let noise_rms_uv = 1e6 * onoise_total
print noise_rms_uv

* Size the source so that its settled output has the rms of the .noise result
let sigma_v = onoise_total / $gain
alter vsigma dc = $&sigma_v

* Shorten the DC paths for the transient, which stalls in its first time steps with 1000 TH.
* 1 MH is still far above the capacitors' impedance at every frequency the run reaches.
alter lsump = 1e6
alter lsumn = 1e6
alter lcmc = 1e6

* Sample the output at the end of every step, {{ delay_ns }} ns before the next value.
* The step is held to {{ max_step_ns }} ns, as longer trapezoidal steps leave the settled value off by several percent.
tran {{ step_ns }}n {{ samples * step_ns }}n 0 {{ max_step_ns }}n
linearize v(outp) v(outn) v(gate) v(inject)
let sample = v(outp)[1, {{ samples }}] - v(outn)[1, {{ samples }}]
let deviation = sample - mean(sample)
let sampled_rms_uv = 1e6 * sqrt(mean(deviation * deviation))
let drawn = v(gate)[1, {{ samples }}] - v(inject)[1, {{ samples }}]
let drawn_deviation = drawn - mean(drawn)
let source_rms_uv = 1e6 * sqrt(mean(drawn_deviation * drawn_deviation))
let sample_count = length(sample)
print source_rms_uv sampled_rms_uv sample_count
.endc
.end
