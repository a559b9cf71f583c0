noise: input-referred noise in the dark, 1 kHz to 2 MHz
.option num_threads=1
.include $ROOT/benches/dark_bench.inc

* Differential test current: drawn from the lit grid only, as the light is.
Iin 0 pd_lit dc 0 ac 1

* Noise is taken at the input of the last stage, gout2 against gout2b.

.control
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
ac lin 1 500k 500k
let transimpedance = mag(v(xdut.xpost.gout2) - v(xdut.xpost.gout2b))
let transimpedance_mohm = transimpedance / 1e6
echo "transimpedance_mohm = $&transimpedance_mohm"

noise v(xdut.xpost.gout2, xdut.xpost.gout2b) iin dec 20 1k 2meg
setplot noise2
let in_noise_na = onoise_total / ac1.transimpedance * 1e9
echo "in_noise_na = $&in_noise_na"

* Whole bandwidth, for the model: the comparator sees noise above 2 MHz too.
setplot ac1
noise v(xdut.xpost.gout2, xdut.xpost.gout2b) iin dec 20 1k 100meg
setplot noise4
let wide_na = onoise_total / ac1.transimpedance * 1e9
echo "in_noise_wide_na = $&wide_na"

* SPECTRA FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
setplot noise3
let density = inoise_spectrum
wrdata noise_density.dat density
ac dec 20 1k 100meg
let transimpedance = mag(v(xdut.xpost.gout2) - v(xdut.xpost.gout2b))
wrdata transfer.dat transimpedance

* BACKGROUND
* A direct background b puts 2b on the lit grid and b on the dark grid, and the ambient loops
* take it up. The grids' own shot noise is not in these figures.
setplot const
let backgrounds = vector(3)
let backgrounds[0] = 0.2e-6
let backgrounds[1] = 0.5e-6
let backgrounds[2] = 1e-6
let background_noise = vector(3)
let gain = 0
let ambient_noise = 0
let index = 0
while index < 3
  let lit = 2 * backgrounds[index]
  let dark = backgrounds[index]
  alter iph_lit dc = $&lit
  alter iph_dark dc = $&dark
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
  ac lin 1 500k 500k
  let const.gain = mag(v(xdut.xpost.gout2) - v(xdut.xpost.gout2b))
  noise v(xdut.xpost.gout2, xdut.xpost.gout2b) iin dec 20 1k 2meg 1
  * Each .noise adds a plot of spectra and then one of totals, after the four above.
  let totals = 6 + 2 * index
  setplot noise$&totals
  let const.background_noise[index] = onoise_total / const.gain * 1e9
  if index = 0
    * The ambient loops' own share: every device of both cancellers and their OTAs.
    let share = 0
    foreach contribution onoise_total.m.xdut.xtia_lit.xmc.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_lit.xoa.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_lit.xob.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_lit.xopd.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_lit.xopu.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_lit.xos1.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_lit.xos2.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_lit.xow.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_lit.xof.msky130_fd_pr__pfet_01v8
      let share = share + $contribution ^ 2
    end
    foreach contribution onoise_total.m.xdut.xtia_lit.xod1.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_lit.xoe1.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_lit.xok1.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_lit.xon1.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_lit.xod2.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_lit.xoe2.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_lit.xok2.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_lit.xon2.msky130_fd_pr__nfet_01v8
      let share = share + $contribution ^ 2
    end
    let share = share + onoise_total_r.xdut.xtia_lit.xrc.x0.rbody ^ 2 + onoise_total_r.xdut.xtia_lit.xrc.x0.rhead ^ 2
    foreach contribution onoise_total.m.xdut.xtia_dark.xmc.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_dark.xoa.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_dark.xob.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_dark.xopd.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_dark.xopu.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_dark.xos1.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_dark.xos2.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_dark.xow.msky130_fd_pr__pfet_01v8 onoise_total.m.xdut.xtia_dark.xof.msky130_fd_pr__pfet_01v8
      let share = share + $contribution ^ 2
    end
    foreach contribution onoise_total.m.xdut.xtia_dark.xod1.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_dark.xoe1.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_dark.xok1.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_dark.xon1.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_dark.xod2.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_dark.xoe2.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_dark.xok2.msky130_fd_pr__nfet_01v8 onoise_total.m.xdut.xtia_dark.xon2.msky130_fd_pr__nfet_01v8
      let share = share + $contribution ^ 2
    end
    let share = share + onoise_total_r.xdut.xtia_dark.xrc.x0.rbody ^ 2 + onoise_total_r.xdut.xtia_dark.xrc.x0.rhead ^ 2
    let const.ambient_noise = sqrt(share) / const.gain * 1e9
  end
  let index = index + 1
end
setplot const
let bg_0u2 = background_noise[0]
let bg_0u5 = background_noise[1]
let bg_1u = background_noise[2]
echo "in_noise_bg0u2_na = $&bg_0u2"
echo "in_noise_bg0u5_na = $&bg_0u5"
echo "in_noise_bg1u_na = $&bg_1u"
echo "ambient_noise_bg0u2_na = $&ambient_noise"
.endc
.end
