TIA operating point, dark and at 1.8 uA, and the ambient canceller's range
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vtia vdd vdd_tia 0
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DETECTOR AND LOAD
Iph in 0 0
Cpd in 0 149f
Xtia in out nb pb vdd vdd_tia 0 sdl_tia
Cload out 0 100f

* The first sweep holds the canceller off, so that R_f carries the whole DC current.
Rpin xtia.ambient vdd_tia 1

.control
set num_threads=1
dc Iph 0 1.8u 0.05u

* levels, dark and at 1.8 uA
let vsupply = v(vdd)[0]
let last = length(v(out)) - 1
let sweep_end = {"i-sweep"}[last]
let out_dark = v(out)[0]
let in_dark = v(in)[0]
let nb_dark = v(nb)[0]
let in_lit = v(in)[last]
let headroom = vsupply - out_dark
let idd = i(vtia)[0] * 1e6
let out_lit = v(out)[last]
let rise = out_lit - out_dark
let idd_lit = i(vtia)[last] * 1e6

* incremental transimpedance and R_f
let slope_dark = (v(out)[1] - v(out)[0]) / {"i-sweep"}[1] / 1e3
let slope_lit = (v(out)[last] - v(out)[last - 1]) / ({"i-sweep"}[last] - {"i-sweep"}[last - 1]) / 1e3
let rf = (v(out)[last] - v(in)[last]) / sweep_end / 1e3

echo "tia_out_dark_v = $&out_dark"
echo "tia_in_dark_v = $&in_dark"
echo "tia_nb_v = $&nb_dark"
echo "tia_headroom_v = $&headroom"
echo "tia_idd_ua = $&idd"
echo "tia_out_1u8_v = $&out_lit"
echo "tia_in_1u8_v = $&in_lit"
echo "tia_rise_1u8_v = $&rise"
echo "tia_idd_1u8_ua = $&idd_lit"
echo "tia_slope_dark_kohm = $&slope_dark"
echo "tia_slope_1u8_kohm = $&slope_lit"
echo "tia_rf_kohm = $&rf"
echo "sweep ends at $&sweep_end A"

* CANCELLER RANGE
* The ambient loop takes the DC current up to 4 uA, the lit grid's mean at the 2 uA pattern
* over 1 uA of background.
alter rpin = 1e15
dc Iph 0 4u 0.1u
let last = length(v(out)) - 1
let residual = (v(out)[last] - v(in)[last]) * 1e3
let gate_4u = v(xtia.ambient)[last]
let gate_dark = v(xtia.ambient)[0]
let out_dark_loop = v(out)[0]
echo "ambient_residual_4u_mv = $&residual"
echo "ambient_gate_4u_v = $&gate_4u"
echo "ambient_gate_dark_v = $&gate_dark"
.endc
.end
