offset: settled residual offset in the dark, referred to the input at linear nodes
.option num_threads=1
.include $ROOT/benches/dark_bench.inc

Iin 0 pd_lit dc 0 ac 1

.control
op
let sense1_mv = (v(xdut.xpost.sense1) - v(xdut.xpost.setp1)) * 1e3
let gout1_mv = (v(xdut.xpost.gout1) - v(xdut.xpost.setp1)) * 1e3
let sense2_mv = (v(xdut.xpost.sense2) - v(xdut.xpost.setp2)) * 1e3
let gout2_mv = (v(xdut.xpost.gout2) - v(xdut.xpost.setp2)) * 1e3
let ctl1 = v(xdut.xpost.ctl1)
let ctl2 = v(xdut.xpost.ctl2)
echo "error_sense1_mv = $&sense1_mv"
echo "error_gout1_mv = $&gout1_mv"
echo "error_sense2_mv = $&sense2_mv"
echo "error_gout2_mv = $&gout2_mv"
echo "ctl1_v = $&ctl1"
echo "ctl2_v = $&ctl2"

ac lin 1 500k 500k
let sense1_mohm = mag(v(xdut.xpost.sense1)) / 1e6
let gout1_mohm = mag(v(xdut.xpost.gout1)) / 1e6
let sense2_mohm = mag(v(xdut.xpost.sense2)) / 1e6
let gout2_mohm = mag(v(xdut.xpost.gout2)) / 1e6
echo "transimpedance_sense1_mohm = $&sense1_mohm"
echo "transimpedance_gout1_mohm = $&gout1_mohm"
echo "transimpedance_sense2_mohm = $&sense2_mohm"
echo "transimpedance_gout2_mohm = $&gout2_mohm"
.endc
.end
