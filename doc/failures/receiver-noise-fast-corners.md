# Receiver noise over the limit at the fast corners

**Symptom.** The noise row reads 1.123 nA rms at ff_hot and 1.062 nA at ff_cold against the specification's 1 nA, in the sign-off run of signoff/downlink.toml on the schematic. It is 0.932 nA at tt, 0.863 at ss_hot and 0.757 at ss_cold.

**Cause.** We took the contributions from the same operating point at ff_hot with .noise, each referred to the input frequency by frequency (ngspice's own input-referred integral, 1.32 nA in total, reads about 18% above the row's figure, which divides the integrated output by the 500 kHz transimpedance). In root-sum-square order:

| Source | Both sides, nA rms |
|---|---|
| R_f of both TIAs (176 kohm at ff_hot) | 0.77 |
| difference amplifier input pair (XM1, XM2) | 0.51 |
| TIA sinks (XM3 of each TIA) | 0.47 |
| active resistors of the coupling nodes (XM11, XM15) | 0.34 |
| bias inverters of the coupling nodes (XM8, XM9, XM12, XM13) | 0.32 |
| TIA input devices | 0.22 |
| postamp first stages and the PB mirror, each | under 0.2 |

The budget of the receiver architecture gave 0.27 nA to the difference amplifier and 0.15 nA to both TIAs' transistors. The pair runs at 2.9 uA of tail (45 nV/rtHz, diffamp_noise at tt), and each TIA sink mirrors NB at the bias diode's density, so its gm/Id is fixed near 20/V (see the TIA device noise note).

**Fix.** Not yet. The chain draws 25.7 uA at tt against 40 uA, so current is available. The candidates are a larger tail in the difference amplifier, which also moves to the specification's push-pull inverter pair, and a degenerated TIA sink with its own filtered reference. Each halves its own share, which brings the row to about 1.0 nA at ff_hot by the table above, so both are needed.

## Attempts

| Attempt | Change | noise at ff_hot |
|---|---|---|
| First cut | | 1.123 nA (sign-off run, schematic) |
