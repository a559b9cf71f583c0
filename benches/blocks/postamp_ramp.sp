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
Xpost in out outb nb pb vdd 0 sdl_postamp
Cout out 0 15f
Coutb outb 0 15f

.control
set num_threads=1
save v(xpost.setp1) v(xpost.setp2) v(outb) v(xpost.cm1) v(xpost.cm2) v(xpost.pload1) v(xpost.ebase1) v(xpost.ebase2)

* operating point with the supply up
op
let operating = vector(8)
let operating[0] = v(xpost.setp1)
let operating[1] = v(xpost.setp2)
let operating[2] = v(outb)
let operating[3] = v(xpost.cm1)
let operating[4] = v(xpost.cm2)
let operating[5] = v(xpost.pload1)
let operating[6] = v(xpost.ebase1)
let operating[7] = v(xpost.ebase2)
set operating_plot = $curplot
print operating

* ramps of 1 us and 1 ms, nodes read 50 us after the supply is up
foreach ramp 1u 1m
  alterparam ramp = $ramp
  reset
  if $ramp eq 1u
    tran 10n 51u 0 1u
    set stop = 51u
  else
    tran 100n 1.05m 0 1u
    set stop = 1.05m
  end
  meas tran setp1_end find v(xpost.setp1) at=$stop
  meas tran setp2_end find v(xpost.setp2) at=$stop
  meas tran ref_end find v(outb) at=$stop
  meas tran cm1_end find v(xpost.cm1) at=$stop
  meas tran cm2_end find v(xpost.cm2) at=$stop
  meas tran pload1_end find v(xpost.pload1) at=$stop
  meas tran ebase1_end find v(xpost.ebase1) at=$stop
  meas tran ebase2_end find v(xpost.ebase2) at=$stop
  let deviation = vector(8)
  let deviation[0] = abs(setp1_end - {$operating_plot}.operating[0])
  let deviation[1] = abs(setp2_end - {$operating_plot}.operating[1])
  let deviation[2] = abs(ref_end - {$operating_plot}.operating[2])
  let deviation[3] = abs(cm1_end - {$operating_plot}.operating[3])
  let deviation[4] = abs(cm2_end - {$operating_plot}.operating[4])
  let deviation[5] = abs(pload1_end - {$operating_plot}.operating[5])
  let deviation[6] = abs(ebase1_end - {$operating_plot}.operating[6])
  let deviation[7] = abs(ebase2_end - {$operating_plot}.operating[7])
  if $ramp eq 1u
    let deviation_1u_mv = 1e3*vecmax(deviation)
    print deviation_1u_mv
  else
    let deviation_1m_mv = 1e3*vecmax(deviation)
    print deviation_1m_mv
  end
end
.endc
.end
