# Chip benches without their injected noise

**Symptom.** In the chips20n deck as signoff assembles it, `trrandom(2 250n 0 1n 0)` took 8 distinct values in the scored window, 0.47 nA rms, and changed only at the supply and bias sources' breakpoints. errors_20n, errors_10n, glitches, settle and supply_step were scored without noise.

**Cause.** With a largest time step and PWL sources in the deck, ngspice evaluates trrandom's next value only at breakpoints of other sources.

**Fix.** downlink.stimulus writes seeded Gaussian noise as a PWL staircase, a new value every 250 ns, into tests/cases, one file and seed per deck. Each deck saves the current through a 0 V source in series and writes it to noise.dat, and downlink.chips fails the run when its rms over the scored window is more than 10% from the deck's target. chips20n at tt reads 0.991 nA (schematic, before the ambient loops).
