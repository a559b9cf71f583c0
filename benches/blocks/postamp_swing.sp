Postamp limited swing of every stage
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DIFFERENCE AMPLIFIER MODEL
* A 500 kHz sine of 150 mV drives every stage past its limits.
* It starts from the operating point and has no mean, so the loops hardly move in 20 us.
Vrest src drive dc 0.6
Vdrive drive 0 dc 0 sin(0 0.15 500k 2u)
Rsource src in 100k
Csource in 0 50f

* POSTAMP AND COMPARATOR LOAD
Xpost in out outb nb pb vdd 0 sdl_postamp
Cout out 0 15f
Coutb outb 0 15f

.control
set num_threads=1
op
let rest = (v(xpost.sense1) - v(xpost.sense1b))
set ls1_rest = "$&rest"
let rest = (v(xpost.n1a) - v(xpost.n1ab))
set g1a_rest = "$&rest"
let rest = (v(xpost.n1b) - v(xpost.n1bb))
set g1b_rest = "$&rest"
let rest = (v(xpost.gout1) - v(xpost.gout1b))
set g1c_rest = "$&rest"
let rest = (v(xpost.sense2) - v(xpost.sense2b))
set ls2_rest = "$&rest"
let rest = (v(xpost.n2a) - v(xpost.n2ab))
set g2a_rest = "$&rest"
let rest = (v(xpost.n2b) - v(xpost.n2bb))
set g2b_rest = "$&rest"
let rest = (v(xpost.gout2) - v(xpost.gout2b))
set g2c_rest = "$&rest"
let rest = (v(out) - v(outb))
set g3_rest = "$&rest"
tran 2n 20u
let ls1_swing = (v(xpost.sense1) - v(xpost.sense1b))
meas tran ls1_top max ls1_swing from=14u
meas tran ls1_bottom min ls1_swing from=14u
let g1a_swing = (v(xpost.n1a) - v(xpost.n1ab))
meas tran g1a_top max g1a_swing from=14u
meas tran g1a_bottom min g1a_swing from=14u
let g1b_swing = (v(xpost.n1b) - v(xpost.n1bb))
meas tran g1b_top max g1b_swing from=14u
meas tran g1b_bottom min g1b_swing from=14u
let g1c_swing = (v(xpost.gout1) - v(xpost.gout1b))
meas tran g1c_top max g1c_swing from=14u
meas tran g1c_bottom min g1c_swing from=14u
let ls2_swing = (v(xpost.sense2) - v(xpost.sense2b))
meas tran ls2_top max ls2_swing from=14u
meas tran ls2_bottom min ls2_swing from=14u
let g2a_swing = (v(xpost.n2a) - v(xpost.n2ab))
meas tran g2a_top max g2a_swing from=14u
meas tran g2a_bottom min g2a_swing from=14u
let g2b_swing = (v(xpost.n2b) - v(xpost.n2bb))
meas tran g2b_top max g2b_swing from=14u
meas tran g2b_bottom min g2b_swing from=14u
let g2c_swing = (v(xpost.gout2) - v(xpost.gout2b))
meas tran g2c_top max g2c_swing from=14u
meas tran g2c_bottom min g2c_swing from=14u
let g3_swing = (v(out) - v(outb))
meas tran g3_top max g3_swing from=14u
meas tran g3_bottom min g3_swing from=14u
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
let g3_high_mv = (g3_top - $g3_rest) * 1e3
let g3_low_mv = (g3_bottom - $g3_rest) * 1e3
print ls1_high_mv ls1_low_mv g1a_high_mv g1a_low_mv g1b_high_mv g1b_low_mv g1c_high_mv g1c_low_mv ls2_high_mv ls2_low_mv
print g2a_high_mv g2a_low_mv g2b_high_mv g2b_low_mv g2c_high_mv g2c_low_mv g3_high_mv g3_low_mv
.endc
.end
