# Chip benches without their injected noise

**Symptom.** In the chips20n deck as signoff assembles it (design review, fault 18), `trrandom(2 250n 0 1n 0)` took 8 distinct values in the scored window, 0.47 nA rms, and changed only at the supply and bias sources' breakpoints. errors_20n, errors_10n, glitches, settle and supply_step were scored without noise.

**Cause.** With a largest time step and PWL sources in the deck, ngspice evaluates trrandom's next value only at breakpoints of other sources.

**Fix.** downlink.stimulus writes seeded Gaussian noise as a staircase, a new value every 250 ns, into tests/cases, one file and seed per deck. The staircase is a pwl() of time in a B source, because as an I source's PWL its 3240 corners set as many breakpoints, and chips20n at tt took 199 CPU-seconds against 166. Each deck saves the current through a 0 V source in series and writes it to noise.dat, and downlink.chips fails the run when its rms over the scored window is more than 10% from the deck's target. chips20n at tt read 0.991 nA as an I source's PWL (schematic, before the ambient loops), and the noisy benches of the sign-off run read 0.976 to 0.978 nA.
