background_fall: Manchester PRBS7 at 200 nA pp while 0.5 uA of background falls away within 10 us at 200 us
.option num_threads=1 method=gear reltol=1e-3
.param ipp=200n vstep=0 background=0.5u drift=0 change=-0.5u
.include $ROOT/tests/cases/manchester_prbs7_1mchip.spice
.include $ROOT/benches/chip_bench.inc

* NOISE
* Devices are silent in a transient, so the noise row's whole 1 nA rms is injected, seeded.
.include $ROOT/tests/cases/noise_background_fall.spice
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
