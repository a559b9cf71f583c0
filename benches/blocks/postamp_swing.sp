Postamp limited swing of every stage
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DIFFERENCE AMPLIFIER MODEL
* A 500 kHz sine of 150 mV, beyond the 85 mV range of LS1, drives every stage to its limits.
* It starts from the operating point and has no mean, so the loops hardly move in 20 us.
Vrest src drive dc 0.6
Vdrive drive 0 dc 0 sin(0 0.15 500k 2u)
Rsource src in 100k
Csource in 0 50f

* POSTAMP AND COMPARATOR LOAD
Xpost in out ref nb pb vdd 0 sdl_postamp
Cout out 0 15f
Cref ref 0 15f

.control
set num_threads=1
op
let rest = v(xpost.sense1)
set ls1_rest = "$&rest"
let rest = v(xpost.n1a)
set g1a_rest = "$&rest"
let rest = v(xpost.n1b)
set g1b_rest = "$&rest"
let rest = v(xpost.gout1)
set g1c_rest = "$&rest"
let rest = v(xpost.sense2)
set ls2_rest = "$&rest"
let rest = v(xpost.n2a)
set g2a_rest = "$&rest"
let rest = v(xpost.gout2)
set g2b_rest = "$&rest"
let rest = v(out)
set g2c_rest = "$&rest"
tran 2n 20u
meas tran ls1_top max v(xpost.sense1) from=14u
meas tran ls1_bottom min v(xpost.sense1) from=14u
meas tran g1a_top max v(xpost.n1a) from=14u
meas tran g1a_bottom min v(xpost.n1a) from=14u
meas tran g1b_top max v(xpost.n1b) from=14u
meas tran g1b_bottom min v(xpost.n1b) from=14u
meas tran g1c_top max v(xpost.gout1) from=14u
meas tran g1c_bottom min v(xpost.gout1) from=14u
meas tran ls2_top max v(xpost.sense2) from=14u
meas tran ls2_bottom min v(xpost.sense2) from=14u
meas tran g2a_top max v(xpost.n2a) from=14u
meas tran g2a_bottom min v(xpost.n2a) from=14u
meas tran g2b_top max v(xpost.gout2) from=14u
meas tran g2b_bottom min v(xpost.gout2) from=14u
meas tran g2c_top max v(out) from=14u
meas tran g2c_bottom min v(out) from=14u
let ls1_high_mv = (ls1_top - $ls1_rest) * 1e3
let ls1_low_mv = (ls1_bottom - $ls1_rest) * 1e3
let g1a_high_mv = (g1a_top - $g1a_rest) * 1e3
let g1a_low_mv = (g1a_bottom - $g1a_rest) * 1e3
let g1b_high_mv = (g1b_top - $g1b_rest) * 1e3
let g1b_low_mv = (g1b_bottom - $g1b_rest) * 1e3
let g1c_high_mv = (g1c_top - $g1c_rest) * 1e3
let g1c_low_mv = (g1c_bottom - $g1c_rest) * 1e3
let ls2_high_mv = (ls2_top - $ls2_rest) * 1e3
let ls2_low_mv = (ls2_bottom - $ls2_rest) * 1e3
let g2a_high_mv = (g2a_top - $g2a_rest) * 1e3
let g2a_low_mv = (g2a_bottom - $g2a_rest) * 1e3
let g2b_high_mv = (g2b_top - $g2b_rest) * 1e3
let g2b_low_mv = (g2b_bottom - $g2b_rest) * 1e3
let g2c_high_mv = (g2c_top - $g2c_rest) * 1e3
let g2c_low_mv = (g2c_bottom - $g2c_rest) * 1e3
print ls1_high_mv ls1_low_mv g1a_high_mv g1a_low_mv g1b_high_mv g1b_low_mv g1c_high_mv g1c_low_mv
print ls2_high_mv ls2_low_mv g2a_high_mv g2a_low_mv g2b_high_mv g2b_low_mv g2c_high_mv g2c_low_mv
.endc
.end
