offset: settled residual offset in the dark, referred to the input at linear nodes
.option num_threads=1
.include $ROOT/benches/dark_bench.inc

Iin 0 pd_lit dc 0 ac 1

.control
* The loops' high DC gain leaves the solver more than one answer. At a few mismatch samples a
* start failed and fell back to a transient operating point with a loop out of range, so
* the operating point is retried at other gmin until both loops sit within 20 mV of their
* set-points. A sample that never does prints no figure.
foreach conductance 1e-12 1e-14 1e-15 1e-13 1e-16
  set gmin = $conductance
  option gmin=$gmin
  op
  let sense1_mv = (v(xdut.xpost.sense1) - v(xdut.xpost.sense1b)) * 1e3
  let gout1_mv = (v(xdut.xpost.gout1) - v(xdut.xpost.gout1b)) * 1e3
  let sense2_mv = (v(xdut.xpost.sense2) - v(xdut.xpost.sense2b)) * 1e3
  let gout2_mv = (v(xdut.xpost.gout2) - v(xdut.xpost.gout2b)) * 1e3
  let ctl1 = v(xdut.xpost.ctl1)
  let ctl2 = v(xdut.xpost.ctl2)
  let supply = v(vdd)
  let in_range = (abs(sense1_mv) lt 20) & (abs(sense2_mv) lt 20) & (ctl1 gt 0.1) & (ctl1 lt supply - 0.1) & (ctl2 gt 0.1) & (ctl2 lt supply - 0.1)
  if in_range
    break
  end
end
if in_range
  echo "error_sense1_mv = $&sense1_mv"
  echo "error_gout1_mv = $&gout1_mv"
  echo "error_sense2_mv = $&sense2_mv"
  echo "error_gout2_mv = $&gout2_mv"
  echo "ctl1_v = $&ctl1"
  echo "ctl2_v = $&ctl2"

  ac lin 1 500k 500k
  let sense1_mohm = mag(v(xdut.xpost.sense1) - v(xdut.xpost.sense1b)) / 1e6
  let gout1_mohm = mag(v(xdut.xpost.gout1) - v(xdut.xpost.gout1b)) / 1e6
  let sense2_mohm = mag(v(xdut.xpost.sense2) - v(xdut.xpost.sense2b)) / 1e6
  let gout2_mohm = mag(v(xdut.xpost.gout2) - v(xdut.xpost.gout2b)) / 1e6
  echo "transimpedance_sense1_mohm = $&sense1_mohm"
  echo "transimpedance_gout1_mohm = $&gout1_mohm"
  echo "transimpedance_sense2_mohm = $&sense2_mohm"
  echo "transimpedance_gout2_mohm = $&gout2_mohm"
end
.endc
.end
