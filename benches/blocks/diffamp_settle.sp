diffamp power-up settling
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 pwl(0 0 10u {vdd})
Vsupply vdd vdd_amp 0
Ibias vdd ibias 1u
Rbias vdd ibias 100meg
Cbias vdd ibias 2p
Xbias ibias nb pb vdd 0 sdl_bias

* TIA OUTPUTS
Vlit lit 0 pwl(0 0 10u {vdd-0.95})
Vdark dark 0 pwl(0 0 10u {vdd-0.95})
Rlit lit inp 100k
Rdark dark inn 100k

* DEVICE UNDER TEST
Xdut inp inn out nb pb vdd_amp 0 sdl_diffamp
Cload out 0 50f ; 30 fF of wire and the postamp gate

.control
tran 50n 400u 0 200n uic

* FINAL LEVELS
meas tran couple_p_v avg v(xdut.couple_p) from=350u to=400u
meas tran couple_n_v avg v(xdut.couple_n) from=350u to=400u
meas tran out_dc_v avg v(out) from=350u to=400u
meas tran supply_current avg i(Vsupply) from=350u to=400u
let supply_ua = supply_current*1e6
print supply_ua

* LAST EXIT FROM THE 10 MV BAND
let error_p = abs(v(xdut.couple_p)-couple_p_v)
let error_n = abs(v(xdut.couple_n)-couple_n_v)
meas tran settle_p when error_p=0.01 cross=last
meas tran settle_n when error_n=0.01 cross=last
let settle_p_us = settle_p*1e6
let settle_n_us = settle_n*1e6
print settle_p_us settle_n_us
meas tran couple_p_100u find v(xdut.couple_p) at=100u
.endc
.end
