drift20n: Manchester PRBS7 at 20 nA pp while the background rises 0.1 nA/us from power-up, with 1 nA rms input noise
.option num_threads=1 method=gear reltol=1e-3
.param ipp=20n vstep=0 background=0 drift=1e-4 change=0
.include $ROOT/tests/cases/manchester_prbs7_1mchip.spice
.include $ROOT/benches/chip_bench.inc

* NOISE
* Devices are silent in a transient, so the noise row's whole 1 nA rms is injected, seeded.
.include $ROOT/tests/cases/noise_drift20n.spice
.control
save i(vnoise_lit)
.endc

.tran 1n 405u 0 30n
.include $ROOT/benches/chip_run.inc

* INJECTED CURRENT
.control
let noise_lit = i(vnoise_lit)
wrdata noise.dat noise_lit
.endc
.end
