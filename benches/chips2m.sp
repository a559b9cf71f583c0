chips2m: Manchester PRBS7 at 20 nA pp, 2 Mchip/s
.option num_threads=1 method=gear reltol=1e-3
.param ipp=20n vstep=0 background=0 drift=0 change=0
.include $ROOT/tests/cases/manchester_prbs7_2mchip.spice
.include $ROOT/benches/chip_bench.inc

.tran 1n 278u 0 10n
.include $ROOT/benches/chip_run.inc
.end
