startup: self-biased cells after a fast and a slow supply ramp, in the dark
.option num_threads=1 method=gear reltol=1e-4
* A 1 Tohm shunt on every node, as in the dark benches, for the operating point.
.option rshunt=1e12 itl1=500
.param ramp=1u
.include $ROOT/ip/sdl_receiver.spice

* SUPPLY AND BIAS
* The operating point takes the DC values, each transient the ramp from zero.
Vdd vdd 0 dc {vdd} PWL(0 0 {ramp} {vdd})
Ibias vdd ibias dc 1u PWL(0 0 {ramp} 1u)
Rbias vdd ibias 100meg
Cbias vdd ibias 2p

* DETECTOR
Cgrid_lit pd_lit 0 149f
Cgrid_dark pd_dark 0 149f

Xdut pd_lit pd_dark ibias chip vdd 0 sdl_receiver
Xload chip 0 0 vdd vdd chip_load sky130_fd_sc_hd__inv_1
Cwire chip 0 10f

.control
* SELF-BIASED NODES
* In the dark each ambient gate rests at its OTA's upper limit, which the slow tail reaches
* only over milliseconds after the window, so the canceller's source node stands for it: it
* sits at VDD exactly when the canceller is off.
set nodes = ( xdut.xdiff.sink_gate xdut.xdiff.source_gate xdut.xdiff.pmos_gate_p xdut.xdiff.pmos_gate_n xdut.xdiff.nmos_gate_p xdut.xdiff.nmos_gate_n xdut.xdiff.pmos_resistor_gate xdut.xdiff.nmos_resistor_gate xdut.xdiff.pmos_threshold xdut.xdiff.nmos_threshold xdut.xdiff.limit_gate xdut.xpost.setp1 xdut.xpost.setp2 xdut.xpost.cm1 xdut.xpost.cm2 xdut.xpost.pload1 xdut.xpost.pload2 xdut.xpost.ebase1 xdut.xpost.ebase2 xdut.xpost.trimref2 xdut.outb xdut.xcomp.pb_local xdut.xcomp.nb_local xdut.xtia_lit.canceller_source xdut.xtia_dark.canceller_source )
save v(xdut.xdiff.sink_gate) v(xdut.xdiff.source_gate) v(xdut.xdiff.pmos_gate_p) v(xdut.xdiff.pmos_gate_n) v(xdut.xdiff.nmos_gate_p) v(xdut.xdiff.nmos_gate_n) v(xdut.xdiff.pmos_resistor_gate) v(xdut.xdiff.nmos_resistor_gate) v(xdut.xdiff.pmos_threshold) v(xdut.xdiff.nmos_threshold) v(xdut.xdiff.limit_gate) v(xdut.xpost.setp1) v(xdut.xpost.setp2) v(xdut.xpost.cm1) v(xdut.xpost.cm2) v(xdut.xpost.pload1) v(xdut.xpost.pload2) v(xdut.xpost.ebase1) v(xdut.xpost.ebase2) v(xdut.xpost.trimref2) v(xdut.outb) v(xdut.xcomp.pb_local) v(xdut.xcomp.nb_local) v(xdut.xtia_lit.canceller_source) v(xdut.xtia_dark.canceller_source) v(xdut.xpost.sense1) v(xdut.xpost.sense1b) v(xdut.xpost.sense2) v(xdut.xpost.sense2b) v(xdut.xpost.ctl1) v(xdut.xpost.ctl2) v(vdd)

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
if settled
  set reference = $curplot

  * FAST RAMP
  * Each ramp is followed by 250 us, past the settle row's 150 us.
  tran 50n 251u 0 1u
  let worst = 0
  foreach node $nodes
    let error = abs(v($node)[length(v($node)) - 1] - {$reference}.v($node))
    if error gt worst
      let worst = error
    end
  end
  let fast_mv = worst * 1e3
  set fast_mv = "$&fast_mv"
  echo "startup_fast_mv = $fast_mv"

  * SLOW RAMP
  alterparam ramp = 1m
  reset
  tran 1u 1250u 0 2u
  let worst = 0
  foreach node $nodes
    let error = abs(v($node)[length(v($node)) - 1] - {$reference}.v($node))
    if error gt worst
      let worst = error
    end
  end
  let slow_mv = worst * 1e3
  echo "startup_slow_mv = $&slow_mv"
  let startup_error_mv = max(slow_mv, $fast_mv)
  echo "startup_error_mv = $&startup_error_mv"
else
  echo "no operating point with both postamp loops in range, so no figure"
end
.endc
.end
