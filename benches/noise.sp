noise: input-referred noise in the dark, 1 kHz to 2 MHz
.option num_threads=1
.include $ROOT/benches/dark_bench.inc

* Differential test current: drawn from the lit grid only, as the light is.
Iin 0 pd_lit dc 0 ac 1

* The output stage has no diode and rests at a rail in the dark, where it has no gain, so the
* noise is taken at its input (gout2 against its set-point), the last linear node of the chain.

.control
op
ac lin 1 500k 500k
let transimpedance = mag(v(xdut.xpost.gout2) - v(xdut.xpost.setp2))
let transimpedance_mohm = transimpedance / 1e6
echo "transimpedance_mohm = $&transimpedance_mohm"

noise v(xdut.xpost.gout2, xdut.xpost.setp2) iin dec 20 1k 2meg
setplot noise2
let in_noise_na = onoise_total / ac1.transimpedance * 1e9
echo "in_noise_na = $&in_noise_na"

* Whole bandwidth, for the model: the comparator sees noise above 2 MHz too.
setplot ac1
noise v(xdut.xpost.gout2, xdut.xpost.setp2) iin dec 20 1k 100meg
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
let transimpedance = mag(v(xdut.xpost.gout2) - v(xdut.xpost.setp2))
wrdata transfer.dat transimpedance
.endc
.end
