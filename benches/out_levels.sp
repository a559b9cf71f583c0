out_levels: OUT's limited levels against the comparator's trip points, one mismatch sample
.option num_threads=1 method=gear reltol=1e-4
.include $ROOT/benches/dark_bench.inc

* LIGHT
* 20 nA pp about its mean, from the operating point at the mean: dark, lit, dark, each
* reached by a 1 us ramp and held 1 us, well inside the coupling and loop time constants.
Istep pd_lit 0 PWL(0 10n 0.5u 10n 1.5u 0 2.5u 0 3.5u 20n 4.5u 20n 5.5u 0 6.5u 0)

* TRIP POINTS
* In the second run OUT is pulled through 1 kohm along a slow ramp about OUTB, so that the
* comparator trips at its own offset and hysteresis. In the first run the resistor is open.
Vforce force xdut.outb PWL(0 0 2u 0 12u -0.15 32u 0.15 52u -0.15)
Rforce force xdut.post 1e15

.control
save v(xdut.post) v(xdut.outb) v(chip) v(vdd) v(xdut.xpost.sense1) v(xdut.xpost.sense1b) v(xdut.xpost.sense2) v(xdut.xpost.sense2b) v(xdut.xpost.ctl1) v(xdut.xpost.ctl2)

* LEVELS
* The loops' high DC gain leaves the solver more than one answer, and a failed start falls
* back to a transient operating point with a loop out of range. The point is retried at
* other gmin until both loops sit within 20 mV of their set-points.
foreach conductance 1e-12 1e-14 1e-15 1e-13 1e-16
  set gmin = $conductance
  option gmin=$gmin
  op
  let settled = (abs(v(xdut.xpost.sense1) - v(xdut.xpost.sense1b)) lt 0.02) & (abs(v(xdut.xpost.sense2) - v(xdut.xpost.sense2b)) lt 0.02)
  let settled = settled & (v(xdut.xpost.ctl1) gt 0.1) & (v(xdut.xpost.ctl1) lt v(vdd) - 0.1) & (v(xdut.xpost.ctl2) gt 0.1) & (v(xdut.xpost.ctl2) lt v(vdd) - 0.1)
  if settled
    break
  end
end
tran 5n 6.5u
let difference = v(xdut.post) - v(xdut.outb)
meas tran high avg difference from=4.0u to=4.5u
meas tran low avg difference from=6.0u to=6.5u
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran chip_lit find v(chip) at=4.5u
meas tran chip_dark find v(chip) at=6.5u
let out_high_mv = high * 1e3
let out_low_mv = low * 1e3
echo "out_high_mv = $&out_high_mv"
echo "out_low_mv = $&out_low_mv"
* A lit level that leaves CHIP low, or a dark one that leaves it high, has no margin.
let polarity = (chip_lit gt $half) & (chip_dark lt $half)
set high_mv = "$&out_high_mv"
set low_mv = "$&out_low_mv"
set polarity = "$&polarity"

* TRIP POINTS
alter rforce = 1k
alter @istep[pwl] = [ 0 10n 52u 10n ]
tran 20n 52u
let difference = v(xdut.post) - v(xdut.outb)
meas tran trip_up find difference when v(chip)=$half rise=1 from=12u
meas tran trip_down find difference when v(chip)=$half fall=1 from=32u
let trip_up_mv = trip_up * 1e3
let trip_down_mv = trip_down * 1e3
let hysteresis_mv = trip_up_mv - trip_down_mv
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"

let margin_high = $high_mv - trip_up_mv
let margin_low = trip_down_mv - $low_mv
let out_margin_mv = min(margin_high, margin_low)
if $polarity gt 0
  echo "out_margin_mv = $&out_margin_mv"
else
  echo "CHIP is not high on the lit level and low on the dark one, so no margin is printed"
end
.endc
.end
