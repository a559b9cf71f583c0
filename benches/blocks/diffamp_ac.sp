diffamp ac response
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsupply vdd vdd_amp 0
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* TIA OUTPUTS
* 10 kohm stands in for the output impedance of each TIA.
Vrest rest 0 {vdd-0.95}
Vlit lit rest dc 0 ac 0.5 0
Vdark dark rest dc 0 ac 0.5 180
Rlit lit inp 10k
Rdark dark inn 10k

* DEVICE UNDER TEST
Xdut inp inn out nb pb hold_b vdd_amp 0 sdl_diffamp
Cload out 0 50f ; 30 fF of wire and the postamp gate

.control
op
let supply_ua = i(Vsupply)*1e6
let out_dc_v = v(out)
let pmos_gate_v = v(xdut.pmos_gate_p)
let nmos_gate_v = v(xdut.nmos_gate_p)
let source_top_v = v(xdut.source_top)
let source_bottom_v = v(xdut.source_bottom)
let side_v = v(xdut.side_p)
let mirror_v = v(xdut.mirror)
print supply_ua out_dc_v pmos_gate_v nmos_gate_v source_top_v source_bottom_v side_v mirror_v

* DIFFERENTIAL
ac dec 40 100 100meg
meas ac gain_db max vdb(out)
meas ac gain_500k_db find vdb(out) at=500k
let gain_band = gain_db-3
meas ac corner_hz when vdb(out)=gain_band rise=1
meas ac bandwidth_hz when vdb(out)=gain_band fall=last
let diff_gain = 10^(gain_db/20)
let corner_khz = corner_hz/1e3
let bandwidth_mhz = bandwidth_hz/1e6
print diff_gain corner_khz bandwidth_mhz

* RESPONSE FOR THE MODEL
set wr_singlescale
set wr_vecnames
let diff_re = real(v(out))
let diff_im = imag(v(out))
wrdata response.dat diff_re diff_im

* COMMON MODE
* Both sources swing 1 V in phase, against 1 V differential above.
alter Vlit acmag=1
alter Vdark acmag=1
alter Vdark acphase=0
ac dec 40 100 100meg
let cmrr = db(ac1.v(out))-db(v(out))
meas ac cmrr_db min cmrr from=100k to=1.001meg
meas ac cmrr_100k_db find cmrr at=100k
meas ac cmrr_1m_db find cmrr at=1meg
.endc
.end
