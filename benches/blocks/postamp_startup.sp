Postamp power-up with signal present
.option num_threads=1
.option method=gear reltol=1e-4
.param amp=0.01 level=0.6

* SUPPLY AND BIAS
Vdd vdd 0 pwl(0 0 10u {vdd})
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DIFFERENCE AMPLIFIER MODEL
Vlevel rest 0 pwl(0 0 10u {level})
Vchip src rest pulse({-amp} {amp} 0 20n 20n 980n 2u)
Rsource src in 100k
Csource in 0 50f

* POSTAMP AND COMPARATOR LOAD
Vpost vdd vddpost 0
Xpost in out outb nb pb vddpost 0 sdl_postamp
Cout out 0 15f
Coutb outb 0 15f

.ic v(xpost.ctl1)=0 v(xpost.ctl2)=0

.control
set num_threads=1
save v(xpost.ctl1) v(xpost.ctl2) v(xpost.sense1) v(xpost.sense2) v(xpost.sense1b) v(xpost.sense2b) i(vpost)
foreach a 0.01 0.11
  alterparam amp = $a
  reset
  tran 10n 200u uic
  meas tran ctl1_final avg v(xpost.ctl1) from=170u to=200u
  meas tran ctl2_final avg v(xpost.ctl2) from=170u to=200u
  * Each control starts far outside its band, so the distance to its final value always
  * crosses 5 mV, whereas a control that settles from one side never crosses the other edge.
  let distance1 = abs(v(xpost.ctl1) - ctl1_final)
  let distance2 = abs(v(xpost.ctl2) - ctl2_final)
  meas tran t1 when distance1=5m cross=last
  meas tran t2 when distance2=5m cross=last
  meas tran sense1_avg avg v(xpost.sense1) from=170u to=200u
  meas tran sense1b_avg avg v(xpost.sense1b) from=170u to=200u
  meas tran sense2_avg avg v(xpost.sense2) from=170u to=200u
  meas tran sense2b_avg avg v(xpost.sense2b) from=170u to=200u
  meas tran idd avg i(vpost) from=170u to=200u
  meas tran ctl1_min min v(xpost.ctl1) from=170u to=200u
  meas tran ctl1_max max v(xpost.ctl1) from=170u to=200u
  meas tran ctl2_min min v(xpost.ctl2) from=170u to=200u
  meas tran ctl2_max max v(xpost.ctl2) from=170u to=200u
  let settle1_us = t1*1e6
  let settle2_us = t2*1e6
  let sense1_err_mv = (sense1_avg - sense1b_avg)*1e3
  let sense2_err_mv = (sense2_avg - sense2b_avg)*1e3
  let supply_ua = idd*1e6
  echo amp $a
  print settle1_us settle2_us ctl1_final ctl2_final sense1_err_mv sense2_err_mv supply_ua
end
.endc
.end
