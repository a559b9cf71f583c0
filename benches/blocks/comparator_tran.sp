comparator hysteresis, delay and supply current
.option num_threads=1
.param vref=0.4

* SUPPLIES
* The comparator has a supply of its own, so that supply_ua excludes the bias block.
Vdd vdd 0 {vdd}
Vcomp vcomp 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* INPUTS
* REF and OUT of the postamp come through 50 kohm, about the output resistance of its last
* stage, with the wire loads of the receiver. The slow ramp finds the trip points. The
* pulses from 0.05 V to 50 mV above REF with 30 ns edges give the delays.
Vref source_ref 0 {vref}
Rref source_ref inn 50k
Cref inn 0 15f
Vin source_in 0 PWL(0 {vref-0.06} 1u {vref-0.06} 11u {vref+0.06} 21u {vref-0.06} 22u 0.05 22.03u {vref+0.05} 23u {vref+0.05} 23.03u 0.05 24u 0.05)
Rin source_in inp 50k
Cin inp 0 15f

Xcomp inp inn chip nb pb vcomp 0 sdl_comparator

* CHIP LOAD
Xload chip 0 0 vcomp vcomp chip_load sky130_fd_sc_hd__inv_1
Cwire chip 0 10f

.control
save v(inp) v(inn) v(chip) v(source_in) v(source_ref) v(vcomp) i(vcomp)
tran 1n 24u
let half = v(vcomp)[0] / 2
set half = "$&half"
let difference = v(inp) - v(inn)

* TRIP POINTS
meas tran trip_up find difference when v(chip)=$half rise=1 to=21u
meas tran trip_down find difference when v(chip)=$half fall=1 to=21u
let hyst_mv = (trip_up - trip_down) * 1e3
let centre_mv = (trip_up + trip_down) / 2 * 1e3
echo "hyst_mv = $&hyst_mv"
echo "centre_mv = $&centre_mv"

* DELAYS
* Each delay runs from the source crossing REF to CHIP crossing half the supply.
let threshold = v(source_ref)[0]
set threshold = "$&threshold"
meas tran input_rise when v(source_in)=$threshold rise=1 from=22u
meas tran chip_rise when v(chip)=$half rise=1 from=22u
meas tran input_fall when v(source_in)=$threshold fall=1 from=23u
meas tran chip_fall when v(chip)=$half fall=1 from=23u
let rise_delay_ns = (chip_rise - input_rise) * 1e9
let fall_delay_ns = (chip_fall - input_fall) * 1e9
echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"

* SUPPLY CURRENT
* The larger of the two static states: CHIP high draws the second stage's pull-up as well.
meas tran supply_low avg i(vcomp) from=0.5u to=1u
meas tran supply_high avg i(vcomp) from=10.5u to=11u
let supply_ua = max(-supply_low, -supply_high) * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
