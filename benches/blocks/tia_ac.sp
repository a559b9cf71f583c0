TIA transimpedance and bandwidth
.option num_threads=1
.param idc=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DETECTOR AND LOAD
Iph in 0 dc {idc} ac 1
Cpd in 0 149f
Xtia in out nb pb vdd vdd 0 sdl_tia
Cload out 0 100f

.control
set num_threads=1
ac dec 50 1k 1g
let zt = mag(v(out))
let zt_lf = zt[0]
meas ac zt_500k find zt at=500k
let zt_lf_kohm = zt_lf/1e3
let zt_500k_kohm = zt_500k/1e3
let corner = zt_lf/sqrt(2)
meas ac bw when zt=corner fall=last
let bw_mhz = bw/1e6
let peak = 20*log10(vecmax(zt)/zt_lf)
meas ac phase_500k find vp(out) at=500k
let phase_500k_deg = phase_500k*180/pi
echo "tia_zt_kohm = $&zt_lf_kohm"
echo "tia_zt_500k_kohm = $&zt_500k_kohm"
echo "tia_bw_mhz = $&bw_mhz"
echo "tia_peaking_db = $&peak"
echo "tia_phase_500k_deg = $&phase_500k_deg"

* RESPONSE FOR THE MODEL
set wr_singlescale
set wr_vecnames
let tia_re = real(v(out))
let tia_im = imag(v(out))
wrdata response.dat tia_re tia_im
.endc
.end
