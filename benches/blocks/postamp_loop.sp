Postamp replica-bias loop gains
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DIFFERENCE AMPLIFIER MODEL, DARK
Vrest src 0 0.6
Rsource src in 100k
Csource in 0 50f

* POSTAMP AND COMPARATOR LOAD
Xpost in out outb nb pb vdd 0 sdl_postamp
Cout out 0 15f
Coutb outb 0 15f

* PROBES
* A unit AC current into each control node. The OTA output is a current, so the admittance
* across E is E plus the loop transadmittance. E returns to ebase1 and ebase2, which are not
* AC ground, so the voltage is taken across E.
Iprobe1 0 xpost.ctl1 dc 0 ac 1
Iprobe2 0 xpost.ctl2 dc 0 ac 0

.control
set num_threads=1
op
let ctl1_op = v(xpost.ctl1)
let ctl2_op = v(xpost.ctl2)
print ctl1_op ctl2_op

* loop 1
ac dec 50 100 15meg
let omega = 2*pi*frequency
let y = 1/(v(xpost.ctl1) - v(xpost.ebase1))
let last = length(omega) - 1
let ce = imag(y[last])/omega[last]
let t = (y - j(omega*ce))/j(omega*ce)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac loop1_fc when tmag=1 fall=1
meas ac loop1_phase find tphase when tmag=1 fall=1
let loop1_pm_deg = 180 + loop1_phase
let loop1_fc_khz = loop1_fc/1e3
let loop1_ce_pf = ce*1e12
print loop1_pm_deg loop1_fc_khz loop1_ce_pf
set wr_singlescale
set wr_vecnames
let loop_re = real(t)
let loop_im = imag(t)
wrdata loop1.dat loop_re loop_im

* loop 2
alter @iprobe1[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 50 100 15meg
let omega = 2*pi*frequency
let y = 1/(v(xpost.ctl2) - v(xpost.ebase2))
let last = length(omega) - 1
let ce = imag(y[last])/omega[last]
let t = (y - j(omega*ce))/j(omega*ce)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac loop2_fc when tmag=1 fall=1
meas ac loop2_phase find tphase when tmag=1 fall=1
let loop2_pm_deg = 180 + loop2_phase
let loop2_fc_khz = loop2_fc/1e3
let loop2_ce_pf = ce*1e12
print loop2_pm_deg loop2_fc_khz loop2_ce_pf
let loop_re = real(t)
let loop_im = imag(t)
wrdata loop2.dat loop_re loop_im
.endc
.end
