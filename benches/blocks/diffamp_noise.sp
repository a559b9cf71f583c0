diffamp input noise
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* TIA OUTPUTS
* The dark side follows the lit side inverted, so the noise is referred to INP - INN. The source
* resistors are noiseless because their noise belongs to the TIA.
Vrest rest 0 {vdd-0.95}
Vlit lit rest dc 0 ac 0.5
Edark dark rest lit rest -1
Rlit lit inp 10k noisy=0
Rdark dark inn 10k noisy=0

* DEVICE UNDER TEST
Xdut inp inn out nb pb hold_b vdd 0 sdl_diffamp
Cload out 0 50f ; 30 fF of wire and the postamp gate

.control
op
ac dec 20 1k 2meg
noise v(out) Vlit dec 20 1k 2meg

* INPUT REFERRED
setplot ac1
let density_nv = 1e9*noise1.onoise_spectrum/abs(v(out))
meas ac in_noise_100k_nv find density_nv at=100k
meas ac in_noise_500k_nv find density_nv at=500k
meas ac in_noise_1m_nv find density_nv at=1meg

* BAND 1 KHZ TO 2 MHZ
* The output noise over the band is referred to the input by the mid-band gain, as the chain
* budget does.
meas ac gain_db max vdb(out)
let output_power = noise1.onoise_spectrum^2
let output_rms = sqrt(integ(output_power))
let in_noise_band_uv = 1e6*output_rms[length(output_rms)-1]/10^(gain_db/20)
print in_noise_band_uv
.endc
.end
