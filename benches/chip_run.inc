* Shared by the chip benches: the run, the waveforms for the measurement and the supply current
.control
save v(chip) v(xdut.xpost.ctl1) v(xdut.xpost.ctl2) v(xdut.xpost.sense1) v(xdut.xpost.sense2) v(xdut.xpost.sense1b) v(xdut.xpost.sense2b) i(vdd)
run
set wr_singlescale
set wr_vecnames
let chip = v(chip)
wrdata chip.dat chip
let ctl1 = v(xdut.xpost.ctl1)
let ctl2 = v(xdut.xpost.ctl2)
let sense1 = v(xdut.xpost.sense1)
let sense2 = v(xdut.xpost.sense2)
let sense1b = v(xdut.xpost.sense1b)
let sense2b = v(xdut.xpost.sense2b)
wrdata loops.dat ctl1 ctl2 sense1 sense2 sense1b sense2b
meas tran supply avg i(vdd) from=150u
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
