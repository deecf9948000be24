Tekal OTA noise test: the OTA's input-referred noise, open loop at AC with DC feedback only
{%- import "integrator_dc.j2" as dc %}

* Supply, common mode and bias
Vvdd vdd 0 {vdd}
Vvcm vcm 0 1.25
Ibias vdd ibias {{ ibias_ua }}u
Vpd pd 0 0

* Amplifier, its INP gate driven through the AC source
XOTA gate sump outp outn cmc vcmb ibias pd vdd 0 ota
Vinput gate sumn dc 0 ac 1

* DC feedback from each output to the input that lowers it, the inputs held to AC ground.
* 1e18 H and 1 F put the feedback's corner near 1e-10 Hz, so the loop is open from 1 Hz.
Lfeedp outp sump 1e18
Lfeedn outn sumn 1e18
Choldp sump 0 1
Choldn sumn 0 1

* Control node at VCMB plus the output common mode's distance from VCM
Bcmc cmc_dc 0 V = V(vcmb) + (V(outp) + V(outn)) / 2 - V(vcm)
Lcmc cmc cmc_dc 1e18
.nodeset v(outp)=1.25 v(outn)=1.25 v(sump)=1.25 v(sumn)=1.25

.control
{{ dc.op_check() }}

* Open-loop gain at the band's edge
ac lin 1 {{ band_hz }} {{ band_hz }}
let open_loop_gain = mag(v(outp) - v(outn))
print open_loop_gain

* Input-referred noise in the band
unset sqrnoise
noise v(outp, outn) vinput dec 20 1 {{ band_hz }}
setplot noise2
let noise_ota_input_uvrms = 1e6 * inoise_total
print noise_ota_input_uvrms

* Spectrum at each decade of the band
setplot noise1
let density_1hz_nv = 1e9 * inoise_spectrum[0]
let density_10hz_nv = 1e9 * inoise_spectrum[20]
let density_100hz_nv = 1e9 * inoise_spectrum[40]
let density_1khz_nv = 1e9 * inoise_spectrum[60]
print density_1hz_nv density_10hz_nv density_100hz_nv density_1khz_nv

* Density at {{ white_hz }} Hz, for the white-noise prediction
noise v(outp, outn) vinput lin 1 {{ white_hz }} {{ white_hz }}
setplot noise3
let white_density_nv = 1e9 * inoise_spectrum
print white_density_nv
.endc
.end
