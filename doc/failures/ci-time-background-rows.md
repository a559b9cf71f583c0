# CI past 30 minutes with the background rows

**Symptom.** The first CI run with the ambient loops, the four background benches and the offset row at every corner took 41 min 43 s on a fresh clone, against the 30 minutes that CI aims at. The spec checks alone took 2183 s.

**Cause.** Four chain transients more at five corners, 20 runs, and the seeded noise as an I source's PWL, whose 3240 corners set as many breakpoints. With eight runs at once, a chain transient took 250 to 300 s of wall time against about 100 CPU-seconds alone, so CI time follows the sum of the runs' CPU time.

**Fix.**
- The noise is a pwl() of time in a B source, which sets no breakpoints (chips20n at tt, 199 against 166 CPU-seconds).
- The decks that score chip errors alone take a largest step of 30 ns, those that measure pulse widths keep 20 ns (chips20n at tt, 98 CPU-seconds with both changes, same chips, glitches and settle_us).
- The model bench runs its simulations four at a time, which shortens the planted model fault that runs it alone, and the start-up bench takes a largest step of 1 us after the fast ramp and 2 us on the slow one (same startup_error_mv to 0.01 mV at tt and ss_hot).

CI then took 27 min 24 s in one run and 37 min 13 s in another with the first two changes, on the same machine and the same code, and 33 min 6 s with all four. The 30 minutes are therefore not met reliably on this machine. The largest runs that gate nothing are the stretch benches at 2 Mchip/s and 10 nA, and work that adds runs must first take time out.
