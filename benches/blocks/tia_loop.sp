TIA feedback loop phase margin
.option num_threads=1
.param idc=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DETECTOR AND LOAD
Iph in 0 {idc}
Cpd in 0 149f
Xtia in out nb vdd 0 sdl_tia
Cload out 0 100f

* TEST CURRENTS
Iin 0 in dc 0 ac 1
Iout 0 out dc 0 ac 0

.control
set num_threads=1

* impedance matrix, one column per sweep
ac dec 40 1k 1g
set sweep_in = $curplot
let z11 = v(in)
let z21 = v(out)
alter @iin[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 1k 1g
let z12 = v(in)
let z22 = v(out)
let z11 = {$sweep_in}.z11
let z21 = {$sweep_in}.z21

* return ratio of the input device
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm = y21 - y12
let detp = y11*y22 - y12*y12
let zp12 = -y12/detp
let t = gm*zp12
let tmag = mag(t)
let tphase = cph(t)*180/pi
let freq = real(frequency)

* lowest margin over the unity crossings
let n = length(tmag)
let k = 1
let crossings = 0
let pm = 1e3
let fc = 0
while k < n
  let m0 = tmag[k-1]
  let m1 = tmag[k]
  if m0 >= 1 & m1 < 1
    let frac = ln(m0)/(ln(m0) - ln(m1))
    let phase = tphase[k-1] + frac*(tphase[k] - tphase[k-1])
    let margin = 180 + phase
    if margin < pm
      let pm = margin
      let fc = exp(ln(freq[k-1]) + frac*(ln(freq[k]) - ln(freq[k-1])))
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end

let t0 = tmag[0]
echo "tia_loopgain_dc = $&t0"
if crossings > 0
  let fc_mhz = fc/1e6
  echo "tia_pm_deg = $&pm"
  echo "tia_crossover_mhz = $&fc_mhz"
else
  echo "no unity crossing of the return ratio"
end

* closed-loop peaking
let zt = mag(z21)
let peak = vecmax(zt)/zt[0]
let peak_db = 20*log10(peak)
echo "tia_peaking_db = $&peak_db"

* second-order margin implied by the peaking, as a cross-check
if peak_db > 0.01
  let zeta = sqrt((1 - sqrt(1 - 1/peak^2))/2)
  let pm_peak = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))*180/pi
  echo "tia_pm_from_peaking_deg = $&pm_peak"
else
  echo "no peaking, so a two-pole loop would have over 65 degrees"
end
.endc
.end
