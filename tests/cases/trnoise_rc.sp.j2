Tekal stepping-noise test: kT/C of an RC low-pass, from .noise and from a stepping source
{%- import "stepping.j2" as stepping %}
.option seed=1

* Stepping source in series with the resistor, behind an AC source for .noise
Vinject inject 0 dc 0 ac 1
{{ stepping.source("noise", "drive", "inject", scale ~ " * " ~ stepping.ktc(capacitance), step_ns, delay_ns) }}
R1 drive out {{ resistance }}
C1 out 0 {{ capacitance }}

.control
* Output noise over the whole RC band, as rms
unset sqrnoise
noise v(out) vinject dec 50 1 1e12
setplot noise2
let noise_rms_uv = 1e6 * onoise_total
print noise_rms_uv

* Sample the capacitor at the end of every step, {{ delay_ns }} ns before the next value.
* The step is held to {{ max_step_ns }} ns, as longer trapezoidal steps leave the settled value off by several percent.
tran {{ step_ns }}n {{ samples * step_ns }}n 0 {{ max_step_ns }}n
linearize v(out)
let sample = v(out)[1, {{ samples }}]
let deviation = sample - mean(sample)
let sampled_rms_uv = 1e6 * sqrt(mean(deviation * deviation))
let sample_count = length(sample)
print sampled_rms_uv sample_count
.endc
.end
