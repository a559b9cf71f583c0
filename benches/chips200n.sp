chips200n: Manchester PRBS7 at 200 nA pp, 1 Mchip/s
.option num_threads=1 method=gear reltol=1e-3
.param ipp=200n vstep=0 background=0 drift=0 change=0
.include $ROOT/tests/cases/manchester_prbs7_1mchip.spice
.include $ROOT/benches/chip_bench.inc

.tran 1n 405u 0 20n
.include $ROOT/benches/chip_run.inc
.end
