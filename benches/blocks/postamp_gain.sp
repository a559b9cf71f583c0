Postamp small-signal gain and stage bandwidths
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xbias ibias nb pb vdd 0 sdl_bias

* DIFFERENCE AMPLIFIER MODEL, DARK
Vrest src 0 dc 0.6 ac 1
Rsource src in 100k
Csource in 0 50f

* POSTAMP AND COMPARATOR LOAD
Vpost vdd vddpost 0
Xpost in out outb nb pb vddpost 0 sdl_postamp
Cout out 0 15f
Coutb outb 0 15f

.control
set num_threads=1
op
let supply_dark_ua = i(vpost)*1e6
let ctl1_op = v(xpost.ctl1)
let ctl2_op = v(xpost.ctl2)
let sense1_err_mv = (v(xpost.sense1) - v(xpost.sense1b))*1e3
let sense2_err_mv = (v(xpost.sense2) - v(xpost.sense2b))*1e3
print ctl1_op ctl2_op sense1_err_mv sense2_err_mv v(in) v(xpost.setp1) v(xpost.setp2) v(out) v(outb) supply_dark_ua
let out_err_mv = (v(out) - v(outb))*1e3
print out_err_mv

* linear chain at rest
ac dec 20 100 1g
let a_ls1 = mag((v(xpost.sense1) - v(xpost.sense1b))/v(in))
let a_g1a = mag((v(xpost.n1a) - v(xpost.n1ab))/(v(xpost.sense1) - v(xpost.sense1b)))
let a_g1b = mag((v(xpost.n1b) - v(xpost.n1bb))/(v(xpost.n1a) - v(xpost.n1ab)))
let a_g1c = mag((v(xpost.gout1) - v(xpost.gout1b))/(v(xpost.n1b) - v(xpost.n1bb)))
let a_ls2 = mag((v(xpost.sense2) - v(xpost.sense2b))/(v(xpost.gout1) - v(xpost.gout1b)))
let a_g2a = mag((v(xpost.n2a) - v(xpost.n2ab))/(v(xpost.sense2) - v(xpost.sense2b)))
let a_g2b = mag((v(xpost.n2b) - v(xpost.n2bb))/(v(xpost.n2a) - v(xpost.n2ab)))
let a_g2c = mag((v(xpost.gout2) - v(xpost.gout2b))/(v(xpost.n2b) - v(xpost.n2bb)))
let a_g3 = mag((v(out) - v(outb))/(v(xpost.gout2) - v(xpost.gout2b)))
let a_lin = mag((v(out) - v(outb))/v(in))
let z_sense1 = mag((v(xpost.sense1) - v(xpost.sense1b))/v(src))
let a_sense2 = mag((v(xpost.sense2) - v(xpost.sense2b))/(v(xpost.gout1) - v(xpost.gout1b)))
meas ac ls1_gain find a_ls1 at=500k
meas ac g1a_gain find a_g1a at=500k
meas ac g1b_gain find a_g1b at=500k
meas ac g1c_gain find a_g1c at=500k
meas ac ls2_gain find a_ls2 at=500k
meas ac g2a_gain find a_g2a at=500k
meas ac g2b_gain find a_g2b at=500k
meas ac g2c_gain find a_g2c at=500k
meas ac g3_gain find a_g3 at=500k
meas ac lin_gain find a_lin at=500k
meas ac ls1_bw when a_ls1=0.7071*ls1_gain fall=last
meas ac g1a_bw when a_g1a=0.7071*g1a_gain fall=last
meas ac g1b_bw when a_g1b=0.7071*g1b_gain fall=last
meas ac g1c_bw when a_g1c=0.7071*g1c_gain fall=last
meas ac ls2_bw when a_ls2=0.7071*ls2_gain fall=last
meas ac g2a_bw when a_g2a=0.7071*g2a_gain fall=last
meas ac g2b_bw when a_g2b=0.7071*g2b_gain fall=last
meas ac g2c_bw when a_g2c=0.7071*g2c_gain fall=last
meas ac g3_bw when a_g3=0.7071*g3_gain fall=last
meas ac sense1_gain find z_sense1 at=500k
meas ac loop1_hp when z_sense1=0.7071*sense1_gain rise=1
meas ac sense2_gain find a_sense2 at=500k
meas ac loop2_hp when a_sense2=0.7071*sense2_gain rise=1
let ls1_bw_mhz = ls1_bw/1e6
let g1a_bw_mhz = g1a_bw/1e6
let g1b_bw_mhz = g1b_bw/1e6
let g1c_bw_mhz = g1c_bw/1e6
let ls2_bw_mhz = ls2_bw/1e6
let g2a_bw_mhz = g2a_bw/1e6
let g2b_bw_mhz = g2b_bw/1e6
let g2c_bw_mhz = g2c_bw/1e6
let g3_bw_mhz = g3_bw/1e6
let loop1_hp_khz = loop1_hp/1e3
let loop2_hp_khz = loop2_hp/1e3

let lin_gain_db = db(lin_gain)

* RESPONSE FOR THE MODEL
set wr_singlescale
set wr_vecnames
let ls1_re = real((v(xpost.sense1) - v(xpost.sense1b))/v(in))
let ls1_im = imag((v(xpost.sense1) - v(xpost.sense1b))/v(in))
let g1a_re = real((v(xpost.n1a) - v(xpost.n1ab))/(v(xpost.sense1) - v(xpost.sense1b)))
let g1a_im = imag((v(xpost.n1a) - v(xpost.n1ab))/(v(xpost.sense1) - v(xpost.sense1b)))
let g1b_re = real((v(xpost.n1b) - v(xpost.n1bb))/(v(xpost.n1a) - v(xpost.n1ab)))
let g1b_im = imag((v(xpost.n1b) - v(xpost.n1bb))/(v(xpost.n1a) - v(xpost.n1ab)))
let g1c_re = real((v(xpost.gout1) - v(xpost.gout1b))/(v(xpost.n1b) - v(xpost.n1bb)))
let g1c_im = imag((v(xpost.gout1) - v(xpost.gout1b))/(v(xpost.n1b) - v(xpost.n1bb)))
let ls2_re = real((v(xpost.sense2) - v(xpost.sense2b))/(v(xpost.gout1) - v(xpost.gout1b)))
let ls2_im = imag((v(xpost.sense2) - v(xpost.sense2b))/(v(xpost.gout1) - v(xpost.gout1b)))
let g2a_re = real((v(xpost.n2a) - v(xpost.n2ab))/(v(xpost.sense2) - v(xpost.sense2b)))
let g2a_im = imag((v(xpost.n2a) - v(xpost.n2ab))/(v(xpost.sense2) - v(xpost.sense2b)))
let g2b_re = real((v(xpost.n2b) - v(xpost.n2bb))/(v(xpost.n2a) - v(xpost.n2ab)))
let g2b_im = imag((v(xpost.n2b) - v(xpost.n2bb))/(v(xpost.n2a) - v(xpost.n2ab)))
let g2c_re = real((v(xpost.gout2) - v(xpost.gout2b))/(v(xpost.n2b) - v(xpost.n2bb)))
let g2c_im = imag((v(xpost.gout2) - v(xpost.gout2b))/(v(xpost.n2b) - v(xpost.n2bb)))
let g3_re = real((v(out) - v(outb))/(v(xpost.gout2) - v(xpost.gout2b)))
let g3_im = imag((v(out) - v(outb))/(v(xpost.gout2) - v(xpost.gout2b)))
wrdata response.dat ls1_re ls1_im g1a_re g1a_im g1b_re g1b_im g1c_re g1c_im ls2_re ls2_im g2a_re g2a_im g2b_re g2b_im g2c_re g2c_im g3_re g3_im
print ls1_gain g1a_gain g1b_gain g1c_gain ls2_gain g2a_gain g2b_gain g2c_gain g3_gain lin_gain_db
print ls1_bw_mhz g1a_bw_mhz g1b_bw_mhz g1c_bw_mhz ls2_bw_mhz g2a_bw_mhz g2b_bw_mhz g2c_bw_mhz g3_bw_mhz loop1_hp_khz loop2_hp_khz
.endc
.end
