diffamp power-up settling, start-up ramps and supply step
.option num_threads=1

* SUPPLY AND BIAS
* The supply ramps with ramp and steps by step, 50 mV toward the middle of the supply range.
Vramp ramp 0 pwl(0 0 10u 1)
Vstep step 0 0
Bdd vdd 0 v = {vdd}*v(ramp) + ({vdd} > 1.79 ? -1 : 1)*v(step)
Vsupply vdd vdd_amp 0
Ibias vdd ibias 1u
Rbias vdd ibias 100meg
Cbias vdd ibias 2p
Xbias ibias nb pb vdd 0 sdl_bias

* TIA OUTPUTS
* They rest 0.95 V below VDD and follow it, as the TIAs do.
Blit lit 0 v = max(v(vdd) - 0.95, 0)
Bdark dark 0 v = max(v(vdd) - 0.95, 0)
Rlit lit inp 100k
Rdark dark inn 100k

* DEVICE UNDER TEST
Xdut inp inn out nb pb hold_b vdd_amp 0 sdl_diffamp
Cload out 0 50f ; 30 fF of wire and the postamp gate

.control
* OPERATING POINT
* Taken with the supply up, then the ramp is restored for the runs.
alter @Vramp[pwl] = [ 0 1 1 1 ]
op
alter @Vramp[pwl] = [ 0 0 10u 1 ]
let op_out = v(out)
let op_sink = v(xdut.sink_gate)
let op_source = v(xdut.source_gate)
let op_pmos_gate_p = v(xdut.pmos_gate_p)
let op_pmos_gate_n = v(xdut.pmos_gate_n)
let op_nmos_gate_p = v(xdut.nmos_gate_p)
let op_nmos_gate_n = v(xdut.nmos_gate_n)
let op_pmos_resistor = v(xdut.pmos_resistor_gate)
let op_nmos_resistor = v(xdut.nmos_resistor_gate)
let op_limit = v(xdut.limit_gate)
setplot const
let op_out = op1.op_out
let op_sink = op1.op_sink
let op_source = op1.op_source
let op_pmos_gate_p = op1.op_pmos_gate_p
let op_pmos_gate_n = op1.op_pmos_gate_n
let op_nmos_gate_p = op1.op_nmos_gate_p
let op_nmos_gate_n = op1.op_nmos_gate_n
let op_pmos_resistor = op1.op_pmos_resistor
let op_nmos_resistor = op1.op_nmos_resistor
let op_limit = op1.op_limit

* POWER-UP WITH A 10 US RAMP
save v(out) i(Vsupply) v(xdut.pmos_gate_p) v(xdut.pmos_gate_n) v(xdut.nmos_gate_p) v(xdut.nmos_gate_n) v(hold_b) v(vdd)
tran 50n 400u 0 200n uic

* end of the power-up window, when HOLD_B crosses half the supply
let half_supply = v(vdd)[length(v(vdd)) - 1] / 2
set half_supply = "$&half_supply"
meas tran hold_release when v(hold_b)=$half_supply rise=1
let hold_release_us = hold_release * 1e6
echo "hold_release_us = $&hold_release_us"

meas tran pmos_gate_p_v avg v(xdut.pmos_gate_p) from=350u to=400u
meas tran pmos_gate_n_v avg v(xdut.pmos_gate_n) from=350u to=400u
meas tran nmos_gate_p_v avg v(xdut.nmos_gate_p) from=350u to=400u
meas tran nmos_gate_n_v avg v(xdut.nmos_gate_n) from=350u to=400u
meas tran out_dc_v avg v(out) from=350u to=400u
meas tran supply_current avg i(Vsupply) from=350u to=400u
let supply_ua = supply_current*1e6
print supply_ua

* LAST EXIT FROM THE 10 MV BAND
* Each side's figure is the later of its two gate nodes.
let error_pp = abs(v(xdut.pmos_gate_p)-pmos_gate_p_v)
let error_np = abs(v(xdut.nmos_gate_p)-nmos_gate_p_v)
let error_pn = abs(v(xdut.pmos_gate_n)-pmos_gate_n_v)
let error_nn = abs(v(xdut.nmos_gate_n)-nmos_gate_n_v)
meas tran settle_pp when error_pp=0.01 cross=last
meas tran settle_np when error_np=0.01 cross=last
meas tran settle_pn when error_pn=0.01 cross=last
meas tran settle_nn when error_nn=0.01 cross=last
let settle_p_us = max(settle_pp, settle_np)*1e6
let settle_n_us = max(settle_pn, settle_nn)*1e6
print settle_p_us settle_n_us

* START-UP WITH 1 US AND 1 MS RAMPS
* Every self-biased node must come back to its operating point within 10 mV, 300 us after
* the ramp ends.
save v(out) v(xdut.sink_gate) v(xdut.source_gate) v(xdut.pmos_gate_p) v(xdut.pmos_gate_n) v(xdut.nmos_gate_p) v(xdut.nmos_gate_n) v(xdut.pmos_resistor_gate) v(xdut.nmos_resistor_gate) v(xdut.limit_gate)
alter @Vramp[pwl] = [ 0 0 1u 1 ]
tran 5n 301u 0 50n uic
let startup_1us_mv = 0
let last = length(time) - 1
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(out)[last] - const.op_out))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.sink_gate)[last] - const.op_sink))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.source_gate)[last] - const.op_source))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.pmos_gate_p)[last] - const.op_pmos_gate_p))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.pmos_gate_n)[last] - const.op_pmos_gate_n))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.nmos_gate_p)[last] - const.op_nmos_gate_p))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.nmos_gate_n)[last] - const.op_nmos_gate_n))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.pmos_resistor_gate)[last] - const.op_pmos_resistor))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.nmos_resistor_gate)[last] - const.op_nmos_resistor))
let startup_1us_mv = max(startup_1us_mv, 1e3*abs(v(xdut.limit_gate)[last] - const.op_limit))

alter @Vramp[pwl] = [ 0 0 1m 1 ]
tran 50n 1.3m 0 50n uic
let startup_1ms_mv = 0
let last = length(time) - 1
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(out)[last] - const.op_out))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.sink_gate)[last] - const.op_sink))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.source_gate)[last] - const.op_source))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.pmos_gate_p)[last] - const.op_pmos_gate_p))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.pmos_gate_n)[last] - const.op_pmos_gate_n))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.nmos_gate_p)[last] - const.op_nmos_gate_p))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.nmos_gate_n)[last] - const.op_nmos_gate_n))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.pmos_resistor_gate)[last] - const.op_pmos_resistor))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.nmos_resistor_gate)[last] - const.op_nmos_resistor))
let startup_1ms_mv = max(startup_1ms_mv, 1e3*abs(v(xdut.limit_gate)[last] - const.op_limit))
let startup_1us_mv = tran2.startup_1us_mv
print startup_1us_mv startup_1ms_mv

* SUPPLY STEP
* 1 us edges, at 100 us and back at 200 us
alter @Vramp[pwl] = [ 0 1 1 1 ]
alter @Vstep[pwl] = [ 0 0 100u 0 101u 0.05 200u 0.05 201u 0 ]
save v(out)
tran 20n 300u 0 20n
meas tran out_before avg v(out) from=90u to=100u
let out_error = abs(v(out) - out_before)
meas tran out_step_peak_v max out_error from=100u to=300u
let out_step_peak_mv = out_step_peak_v*1e3
meas tran out_step_5us_v max out_error from=106u to=200u
meas tran out_return_5us_v max out_error from=206u to=300u
let out_step_5us_mv = max(out_step_5us_v, out_return_5us_v)*1e3
print out_step_peak_mv out_step_5us_mv
.endc
.end
