background20n: Manchester PRBS7 at 20 nA pp over 0.2 uA of steady background, with the grids' shot noise
.option num_threads=1 method=gear reltol=1e-3
.param ipp=20n vstep=0 background=0.2u drift=0 change=0
.include $ROOT/tests/cases/manchester_prbs7_1mchip.spice
.include $ROOT/benches/chip_bench.inc

* NOISE
* The lit grid carries the noise row's 1 nA rms, its own shot noise and the ambient loops'
* noise, the dark grid its own shot noise.
.include $ROOT/tests/cases/noise_background20n_lit.spice
.include $ROOT/tests/cases/noise_background20n_dark.spice
.control
save i(vnoise_lit) i(vnoise_dark)
.endc

.tran 1n 405u 0 30n
.include $ROOT/benches/chip_run.inc

* INJECTED CURRENT
.control
let noise_lit = i(vnoise_lit)
let noise_dark = i(vnoise_dark)
wrdata noise.dat noise_lit noise_dark
.endc
.end
