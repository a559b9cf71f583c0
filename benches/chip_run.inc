* Shared by the chip benches: the run, the waveforms for the measurement and the supply current
.control
save v(chip) v(xdut.xpost.ctl1) v(xdut.xpost.ctl2) v(xdut.xpost.sense1) v(xdut.xpost.sense2) v(xdut.xpost.setp1) v(xdut.xpost.setp2) i(vdd)
run
set wr_singlescale
set wr_vecnames
let chip = v(chip)
wrdata chip.dat chip
let ctl1 = v(xdut.xpost.ctl1)
let ctl2 = v(xdut.xpost.ctl2)
let sense1 = v(xdut.xpost.sense1)
let sense2 = v(xdut.xpost.sense2)
let setp1 = v(xdut.xpost.setp1)
let setp2 = v(xdut.xpost.setp2)
wrdata loops.dat ctl1 ctl2 sense1 sense2 setp1 setp2
meas tran supply avg i(vdd) from=150u
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
