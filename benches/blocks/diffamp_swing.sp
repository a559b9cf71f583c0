diffamp swing at 200 nA and 2 uA
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* TIA OUTPUTS
* The lit side carries a 500 kHz square wave of 32 mV pp, the TIA output for 200 nA pp, with 20 ns
* edges. The wave starts at its low level, so its mean settles through the coupling before the window.
Vrest rest 0 {vdd-0.95}
Vlit lit rest dc 0 pulse(-16m 16m 1u 20n 20n 0.98u 2u)
Rlit lit inp 10k
Rdark rest inn 10k

* DEVICE UNDER TEST
Xdut inp inn out nb pb hold_b vdd 0 sdl_diffamp
Cload out 0 50f ; 30 fF of wire and the postamp gate

.control
op

* 200 NA
tran 5n 250u 0 5n
meas tran high_200n max v(out) from=240u to=250u
meas tran low_200n min v(out) from=240u to=250u
let out_pp_200n_v = high_200n-low_200n
let mid_200n = (high_200n+low_200n)/2
let out_shift_200n_mv = (mid_200n-op1.v(out))*1e3
meas tran rise_200n when v(out)=mid_200n rise=1 from=241u
meas tran fall_200n when v(out)=mid_200n fall=1 from=242u
let delay_rise_200n_ns = (rise_200n-241.01u)*1e9
let delay_fall_200n_ns = (fall_200n-242.01u)*1e9
print out_pp_200n_v out_shift_200n_mv delay_rise_200n_ns delay_fall_200n_ns

* 2 UA
alter @Vlit[pulse] = [ -160m 160m 1u 20n 20n 0.98u 2u ]
tran 5n 250u 0 5n
meas tran high_2u max v(out) from=240u to=250u
meas tran low_2u min v(out) from=240u to=250u
let mid_2u = (high_2u+low_2u)/2
meas tran rise_2u when v(out)=mid_2u rise=1 from=241u
meas tran fall_2u when v(out)=mid_2u fall=1 from=242u
let delay_rise_2u_ns = (rise_2u-241.01u)*1e9
let delay_fall_2u_ns = (fall_2u-242.01u)*1e9
print delay_rise_2u_ns delay_fall_2u_ns
.endc
.end
