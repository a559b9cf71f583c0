comparator hysteresis and delay
.option num_threads=1
.param vref=0.5
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias
Vref inn 0 {vref}
Vin inp 0 PWL(0 {vref-0.1} 10u {vref+0.1} 20u {vref-0.1} 21u {vref-0.1} 21.02u {vdd} 22u {vdd} 22.02u 0 23u 0)
Xcomp inp inn out nb pb vdd 0 sdl_comparator
Cload out 0 12f
.control
tran 2n 23u
meas tran up find v(inp) when v(out)={vdd/2} rise=1
meas tran down find v(inp) when v(out)={vdd/2} fall=1
let hyst_mv = (up - down) * 1000
let reference = v(inn)[0]
let centre_mv = ((up + down) / 2 - reference) * 1000
echo "hyst_mv = $&hyst_mv"
echo "centre_mv = $&centre_mv"
meas tran tr when v(out)={vdd/2} rise=2
meas tran tf when v(out)={vdd/2} fall=2
let rise_ns = (tr - 21.01u) * 1e9
let fall_ns = (tf - 22.01u) * 1e9
echo "rise_delay_ns = $&rise_ns"
echo "fall_delay_ns = $&fall_ns"
meas tran idd avg i(vdd) from=0.5u to=9u
let iua = -idd * 1e6
echo "supply_ua = $&iua"
.endc
.end
