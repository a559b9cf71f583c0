TIA input-referred noise, dark
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DETECTOR AND LOAD
Iph in 0 dc 0 ac 1
Cpd in 0 149f
Xtia in out nb pb vdd vdd 0 sdl_tia
Cload out 0 100f

.control
set num_threads=1
noise v(out) iph dec 50 1k 2meg 1

* integrated, 1 kHz to 2 MHz
let total = inoise_total
let rf = sqrt(inoise_total_r.xtia.xrf.rbody^2 + inoise_total_r.xtia.xrf.rhead^2)
let m1 = inoise_total.m.xtia.xm1.msky130_fd_pr__pfet_01v8
let m2 = inoise_total.m.xtia.xm2.msky130_fd_pr__pfet_01v8
let m3 = inoise_total.m.xtia.xm3.msky130_fd_pr__nfet_01v8
let devices = sqrt(m1^2 + m2^2 + m3^2)
let own = sqrt(rf^2 + devices^2)
let bias = sqrt(abs(total^2 - own^2))
let total_na = total*1e9
let own_na = own*1e9
let rf_na = rf*1e9
let devices_na = devices*1e9
let bias_na = bias*1e9
let m1_na = m1*1e9
let m2_na = m2*1e9
let m3_na = m3*1e9

* The bias block's share reaches OUT through NB and is common to both TIAs,
* so the difference amplifier rejects it. The TIA's own share is printed apart.
if rf_na > 0.1
  echo "tia_in_noise_na = $&total_na"
  echo "tia_own_noise_na = $&own_na"
  echo "tia_rf_noise_na = $&rf_na"
  echo "tia_device_noise_na = $&devices_na"
  echo "tia_m1_noise_na = $&m1_na"
  echo "tia_m2_noise_na = $&m2_na"
  echo "tia_m3_noise_na = $&m3_na"
  echo "tia_bias_noise_na = $&bias_na"
else
  echo "R_f makes no noise in .noise, so no figure is printed"
end

* density at 100 kHz
setplot noise1
let freq = real(frequency)
let n = length(freq)
let k = 0
let at = 0
while k < n
  if freq[k] < 1.0001e5
    let at = k
  end
  let k = k + 1
end
let density = inoise_spectrum[at]
let gain = onoise_spectrum[at]/inoise_spectrum[at]
let xm1 = onoise.m.xtia.xm1.msky130_fd_pr__pfet_01v8[at]
let xm2 = onoise.m.xtia.xm2.msky130_fd_pr__pfet_01v8[at]
let xm3 = onoise.m.xtia.xm3.msky130_fd_pr__nfet_01v8[at]
let xrf = sqrt(onoise_r.xtia.xrf.rbody[at]^2 + onoise_r.xtia.xrf.rhead[at]^2)
let own_density = sqrt(xm1^2 + xm2^2 + xm3^2 + xrf^2)/gain
let rf_density = xrf/gain
let f_at = freq[at]
let density_pa = density*1e12
let own_density_pa = own_density*1e12
let rf_density_pa = rf_density*1e12

if rf_density_pa > 0.01
  echo "tia_density_100k_pa = $&density_pa"
  echo "tia_own_density_100k_pa = $&own_density_pa"
  echo "tia_rf_density_100k_pa = $&rf_density_pa"
end
echo "noise density taken at $&f_at Hz"
.endc
.end
