stability: TIA, ambient and replica-bias loop phase margins
.option num_threads=1
.include $ROOT/benches/dark_bench.inc

* TEST CURRENTS
* The TIA's margin comes from its two-port impedance matrix (two sweeps), each loop's
* from the admittance across its capacitor E, where the OTA output is a current source. E
* returns to ebase1 or ebase2, not to a rail, so the admittance is taken across it.
Itia_in 0 pd_lit dc 0 ac 0
Itia_out 0 xdut.lit dc 0 ac 0
Iloop1 0 xdut.xpost.ctl1 dc 0 ac 0
Iloop2 0 xdut.xpost.ctl2 dc 0 ac 0
Iambient 0 xdut.xtia_lit.ambient dc 0 ac 0

* The TIA's margin with DC input is taken with the lit grid's canceller held off, so that R_f
* carries the DC current as it does within a chip. The ambient loop's margin is taken with it
* free, after the power-up window and, with HOLD_B pulled low, within it.
Rpin xdut.xtia_lit.ambient vdd 1
Rhold xdut.hold_b 0 1e15

.control
* Every operating point below is retried at other gmin until both postamp loops sit within
* 20 mV of their set-points, because a failed start falls back to a transient operating point
* with a loop out of range.
* Loop state lives in the const plot, which every sweep's plot can see.
setplot const
let dc_input = vector(3)
let dc_input[1] = 0.3e-6
let dc_input[2] = 1.8e-6
let margins = vector(11)
let crossovers = vector(11)
let loop_in_range = vector(2)
let ambient_input = vector(3)
let ambient_input[0] = 0.5e-6
let ambient_input[1] = 1e-6
let ambient_input[2] = 4e-6
let ambient_in_range = 1

let case = 0
while case < 11
  if case < 3
    let current = dc_input[case]
    alter iph_lit dc = $&current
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
    alter @itia_in[acmag] = 1
    alter @itia_out[acmag] = 0
    ac dec 40 1k 1g
    let z11 = v(pd_lit)
    let z21 = v(xdut.lit)
    set first = $curplot
    alter @itia_in[acmag] = 0
    alter @itia_out[acmag] = 1
    ac dec 40 1k 1g
    let z12 = v(pd_lit)
    let z22 = v(xdut.lit)
    let z11 = {$first}.z11
    let z21 = {$first}.z21
    alter @itia_out[acmag] = 0

    * return ratio of the input device
    let det = z11 * z22 - z12 * z21
    let y11 = z22 / det
    let y12 = -z12 / det
    let y21 = -z21 / det
    let y22 = z11 / det
    let zp12 = -y12 / (y11 * y22 - y12 * y12)
    let t = (y21 - y12) * zp12
  end
  if case > 2 & case < 5
    * A loop pinned at a rail shows only its OTA's output conductance at E, which
    * reads as a healthy integrator, so its margin is left out unless the loop is in range.
    alter iph_lit dc = 0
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
    if case = 3
      let control = v(xdut.xpost.ctl1)
      let error = v(xdut.xpost.sense1) - v(xdut.xpost.sense1b)
    else
      let control = v(xdut.xpost.ctl2)
      let error = v(xdut.xpost.sense2) - v(xdut.xpost.sense2b)
    end
    let in_range = (control gt 0.1) & (control lt v(vdd) - 0.1) & (abs(error) lt 0.02)
    let const.loop_in_range[case - 3] = in_range
    if case = 3
      alter @iloop1[acmag] = 1
      ac dec 40 100 100meg
      let y = 1 / (v(xdut.xpost.ctl1) - v(xdut.xpost.ebase1))
      alter @iloop1[acmag] = 0
    else
      alter @iloop2[acmag] = 1
      ac dec 40 100 100meg
      let y = 1 / (v(xdut.xpost.ctl2) - v(xdut.xpost.ebase2))
      alter @iloop2[acmag] = 0
    end
  end
  if case > 4
    * AMBIENT LOOP
    * Grid current of 0.5, 1 and 4 uA, after the power-up window and then within it. Below
    * about 0.35 uA R_f carries the whole grid current and the canceller is off.
    let index = case - 5
    if index > 2
      let index = index - 3
      alter rhold = 1
    end
    let current = ambient_input[index]
    alter rpin = 1e15
    alter iph_lit dc = $&current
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
    let residual = v(xdut.lit) - v(pd_lit)
    let gate = v(xdut.xtia_lit.ambient)
    let in_range = (abs(residual) lt 0.15) & (gate gt 0.1) & (gate lt v(vdd) - 0.1)
    let const.ambient_in_range = const.ambient_in_range & in_range
    alter @iambient[acmag] = 1
    ac dec 40 10 100meg
    let y = 1 / (v(xdut.xtia_lit.ambient) - v(vdd))
    alter @iambient[acmag] = 0
  end
  if case > 2
    let omega = 2 * pi * real(frequency)
    let top = length(omega) - 1
    let capacitance = imag(y[top]) / omega[top]
    let t = (y - j(omega) * capacitance) / (j(omega) * capacitance)
  end

  * least margin over the unity crossings
  * A loop whose phase starts above 45 degrees feeds back positively, so its phase is
  * taken from -180 and its margin comes out negative.
  let magnitude = mag(t)
  let phase = cph(t) * 180 / pi
  if phase[0] > 45
    let phase = phase - 360
  end
  let margin = 1e3
  let k = 1
  while k < length(magnitude)
    if magnitude[k - 1] >= 1 & magnitude[k] < 1
      let fraction = ln(magnitude[k - 1]) / (ln(magnitude[k - 1]) - ln(magnitude[k]))
      let crossing = 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])
      * The continuous phase can wrap a whole turn on the way to the crossing.
      while crossing > 180
        let crossing = crossing - 360
      end
      if crossing < margin
        let margin = crossing
        let const.crossovers[case] = real(frequency[k])
      end
    end
    let k = k + 1
  end
  let margins[case] = margin
  let case = case + 1
end

* A margin of 1000 means no unity crossing was found, and the figure is left out.
let tia = max(margins[0], max(margins[1], margins[2]))
if tia < 1e3
  let tia = min(margins[0], min(margins[1], margins[2]))
  echo "tia_pm_deg = $&tia"
end
let tia_0u = margins[0]
let tia_0u3 = margins[1]
let tia_1u8 = margins[2]
let loop1 = margins[3]
let loop2 = margins[4]
let ambient = min(margins[5], min(margins[6], min(margins[7], min(margins[8], min(margins[9], margins[10])))))
let ambient_top = max(margins[5], max(margins[6], max(margins[7], max(margins[8], max(margins[9], margins[10])))))
let ambient_slow_0u5 = margins[5]
let ambient_slow_1u = margins[6]
let ambient_slow_4u = margins[7]
let ambient_fast_0u5 = margins[8]
let ambient_fast_1u = margins[9]
let ambient_fast_4u = margins[10]
let ambient_regulating = ambient_in_range
echo "ambient_pm_slow_0u5_deg = $&ambient_slow_0u5"
echo "ambient_pm_slow_1u_deg = $&ambient_slow_1u"
echo "ambient_pm_slow_4u_deg = $&ambient_slow_4u"
echo "ambient_pm_fast_0u5_deg = $&ambient_fast_0u5"
echo "ambient_pm_fast_1u_deg = $&ambient_fast_1u"
echo "ambient_pm_fast_4u_deg = $&ambient_fast_4u"
echo "ambient_in_range = $&ambient_regulating"
let ambient_slow_hz = max(crossovers[5], max(crossovers[6], crossovers[7]))
echo "ambient_crossover_slow_hz = $&ambient_slow_hz"
if ambient_top < 1e3 & ambient_regulating > 0
  echo "ambient_pm_deg = $&ambient"
end
let loop1_in_range = loop_in_range[0]
let loop2_in_range = loop_in_range[1]
echo "tia_pm_0u_deg = $&tia_0u"
echo "tia_pm_0u3_deg = $&tia_0u3"
echo "tia_pm_1u8_deg = $&tia_1u8"
echo "loop1_in_range = $&loop1_in_range"
echo "loop2_in_range = $&loop2_in_range"
if loop1 < 1e3 & loop1_in_range > 0
  echo "loop1_pm_deg = $&loop1"
end
if loop2 < 1e3 & loop2_in_range > 0
  echo "loop2_pm_deg = $&loop2"
end
.endc
.end
