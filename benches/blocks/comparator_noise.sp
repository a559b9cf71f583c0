comparator input-referred noise at its trip point
.option num_threads=1
.param vref=0.4

Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias
Vref inn 0 {vref}
Xcomp inp inn chip nb pb vdd 0 sdl_comparator
Xload chip 0 0 vdd vdd chip_load sky130_fd_sc_hd__inv_1
Cwire chip 0 10f

* SERVO TO THE TRIP POINT
* The comparator has no stable point between its trip points. A bench servo moves INP at DC
* until first rests near 0.2 V, below the second stage's threshold, so the input sits at the
* upper trip point with the hysteresis current steady on one side and the first stage linear.
* The 1 MF capacitor opens the servo above a few microhertz, so .ac and .noise see the
* comparator alone.
Bservo servo 0 V = {vref} + 0.2 - v(xcomp.first)
Rservo servo hold 1
Cservo hold 0 1e6
Vin inp hold dc 0 ac 1

.control
op
let balance_mv = (v(inp) - v(inn)) * 1e3
echo "balance_mv = $&balance_mv"
let first_v = v(xcomp.first)
echo "first_v = $&first_v"

* GAIN TO FIRST
ac dec 20 1k 1g
let gain = abs(v(xcomp.first))
let gain_dc = gain[0]
set gain_dc = "$&gain_dc"
meas ac bandwidth_hz when gain=gain_dc/sqrt(2) fall=1
echo "gain_first = $&gain_dc"

* NOISE
* The noise at first, integrated over every frequency (its own pole limits it), is referred
* to INP by the low-frequency gain. That is the noise that the decision sees.
noise v(xcomp.first) vin dec 20 1k 1g
setplot noise1
* Point 60 of 20 a decade from 1 kHz is 1 MHz.
let density_1mhz_nv = inoise_spectrum[60] * 1e9
echo "density_1mhz_nv = $&density_1mhz_nv"
let first_sq = integ(onoise_spectrum * onoise_spectrum)
let first_uv = sqrt(first_sq[length(first_sq) - 1]) * 1e6
echo "first_rms_uv = $&first_uv"
let noise_rms_mv = first_uv / $gain_dc / 1e3
echo "noise_rms_mv = $&noise_rms_mv"
.endc
.end
