postamp_loops: both replica-bias loop margins of the postamp alone
.option num_threads=1
.include $ROOT/ip/sdl_bias.spice
.include $ROOT/ip/sdl_diffamp.spice
.include $ROOT/ip/sdl_comparator.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DIFFERENCE AMPLIFIER IN THE DARK
* The postamp sees the difference amplifier's own output impedance and rest level. 10 kohm
* stands in for each TIA.
Vrest rest 0 {vdd-0.95}
Rlit rest inp 10k
Rdark rest inn 10k
Xdiff inp inn in nb pb hold_b vdd 0 sdl_diffamp
Cin in 0 20f

* POSTAMP AND COMPARATOR
Xdut in out outb nb pb vdd 0 sdl_postamp
Xcomp out outb chip nb pb vdd 0 sdl_comparator
Cout out 0 15f
Coutb outb 0 15f
Cchip chip 0 10f

* PROBES
* A unit current into each control node. The OTA output is a current source, so the
* admittance across E, less E itself, is the loop gain.
Iloop1 0 xdut.ctl1 dc 0 ac 0
Iloop2 0 xdut.ctl2 dc 0 ac 0

.control
op
let ctl1 = v(xdut.ctl1)
let ctl2 = v(xdut.ctl2)
let error1 = v(xdut.sense1) - v(xdut.sense1b)
let error2 = v(xdut.sense2) - v(xdut.sense2b)
let supply = v(vdd)
let loop1_in_range = (ctl1 gt 0.1) & (ctl1 lt supply - 0.1) & (abs(error1) lt 0.02)
let loop2_in_range = (ctl2 gt 0.1) & (ctl2 lt supply - 0.1) & (abs(error2) lt 0.02)
echo "loop1_in_range = $&loop1_in_range"
echo "loop2_in_range = $&loop2_in_range"
set op_plot = $curplot

* loop 1
alter @iloop1[acmag] = 1
ac dec 40 100 100meg
let y = 1 / (v(xdut.ctl1) - v(xdut.ebase1))
let omega = 2 * pi * real(frequency)
let top = length(omega) - 1
let capacitance = imag(y[top]) / omega[top]
let t = (y - j(omega) * capacitance) / (j(omega) * capacitance)
let loop1_t = t
set loop1_plot = $curplot
alter @iloop1[acmag] = 0

* loop 2
alter @iloop2[acmag] = 1
ac dec 40 100 100meg
let y = 1 / (v(xdut.ctl2) - v(xdut.ebase2))
let omega = 2 * pi * real(frequency)
let top = length(omega) - 1
let capacitance = imag(y[top]) / omega[top]
let t = (y - j(omega) * capacitance) / (j(omega) * capacitance)
let loop2_t = t
alter @iloop2[acmag] = 0

* LEAST MARGIN OVER THE UNITY CROSSINGS
* A loop whose phase starts above 45 degrees feeds back positively; its phase is taken
* from -180 and its margin comes out negative. 1000 means no crossing.
let margins = vector(2)
let case = 0
while case < 2
  if case = 0
    let t = {$loop1_plot}.loop1_t
  else
    let t = loop2_t
  end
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
      if crossing < margin
        let margin = crossing
      end
    end
    let k = k + 1
  end
  let margins[case] = margin
  let case = case + 1
end

let loop1 = margins[0]
let loop2 = margins[1]
let in_range = {$op_plot}.loop1_in_range & {$op_plot}.loop2_in_range
echo "loop1_pm_all_deg = $&loop1"
echo "loop2_pm_all_deg = $&loop2"
if loop1 < 1e3 & loop2 < 1e3 & in_range > 0
  let least = min(loop1, loop2)
  echo "loop_pm_deg = $&least"
end
.endc
.end
