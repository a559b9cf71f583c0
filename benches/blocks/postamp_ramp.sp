Postamp self-biased nodes after a fast and a slow supply ramp
.option num_threads=1
.option method=gear reltol=1e-4
.param ramp=1u

* SUPPLY AND BIAS
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Ibias vdd ibias dc 1u pwl(0 0 {ramp} 1u)
Rbias vdd ibias 100meg
Xbias ibias nb pb vdd 0 sdl_bias

* DIFFERENCE AMPLIFIER MODEL, DARK
Vrest src 0 dc 0.6 pwl(0 0 {ramp} 0.6)
Rsource src in 100k
Csource in 0 50f

* POSTAMP AND COMPARATOR LOAD
Xpost in out ref nb pb vdd 0 sdl_postamp
Cout out 0 15f
Cref ref 0 15f

.control
set num_threads=1
save v(xpost.setp1) v(xpost.setp2) v(ref) v(xpost.cm1) v(xpost.cm2) v(xpost.pstarve) v(xpost.nstarve)

* operating point with the supply up
op
let operating = vector(5)
let operating[0] = v(xpost.setp1)
let operating[1] = v(xpost.setp2)
let operating[2] = v(ref)
let operating[3] = v(xpost.cm1)
let operating[4] = v(xpost.cm2)
set operating_plot = $curplot
print operating

* ramps of 1 us and 1 ms, nodes read 50 us after the supply is up
alterparam ramp = 1u
reset
tran 10n 51u 0 1u
meas tran setp1_end find v(xpost.setp1) at=51u
meas tran setp2_end find v(xpost.setp2) at=51u
meas tran ref_end find v(ref) at=51u
meas tran cm1_end find v(xpost.cm1) at=51u
meas tran cm2_end find v(xpost.cm2) at=51u
let deviation = vector(5)
let deviation[0] = abs(setp1_end - {$operating_plot}.operating[0])
let deviation[1] = abs(setp2_end - {$operating_plot}.operating[1])
let deviation[2] = abs(ref_end - {$operating_plot}.operating[2])
let deviation[3] = abs(cm1_end - {$operating_plot}.operating[3])
let deviation[4] = abs(cm2_end - {$operating_plot}.operating[4])
let deviation_1u_mv = 1e3*vecmax(deviation)
print deviation_1u_mv

alterparam ramp = 1m
reset
tran 100n 1.05m 0 1u
meas tran setp1_end find v(xpost.setp1) at=1.05m
meas tran setp2_end find v(xpost.setp2) at=1.05m
meas tran ref_end find v(ref) at=1.05m
meas tran cm1_end find v(xpost.cm1) at=1.05m
meas tran cm2_end find v(xpost.cm2) at=1.05m
let deviation = vector(5)
let deviation[0] = abs(setp1_end - {$operating_plot}.operating[0])
let deviation[1] = abs(setp2_end - {$operating_plot}.operating[1])
let deviation[2] = abs(ref_end - {$operating_plot}.operating[2])
let deviation[3] = abs(cm1_end - {$operating_plot}.operating[3])
let deviation[4] = abs(cm2_end - {$operating_plot}.operating[4])
let deviation_1m_mv = 1e3*vecmax(deviation)
print deviation_1m_mv

.endc
.end
