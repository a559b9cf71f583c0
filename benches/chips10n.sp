chips10n: Manchester PRBS7 at 10 nA pp with 1 nA rms input noise, 1 Mchip/s
.option num_threads=1 method=gear reltol=1e-3
.param ipp=10n vstep=0
.include $ROOT/tests/cases/manchester_prbs7_1mchip.spice
.include $ROOT/benches/chip_bench.inc

* Devices are silent in a transient, so the noise row's whole 1 nA rms is injected, seeded.
Inoise pd_lit 0 dc 0 trrandom(2 250n 0 1n 0)

.tran 1n 405u 0 20n
.include $ROOT/benches/chip_run.inc
.end
