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

**Fix.** R_f went from 200 to 270 kohm. Its own share falls by the square root of the ratio, and every source behind it falls by the ratio, because each is divided by a transimpedance that is 35% larger. The TIA still has room for the dark grid's 1.8 uA at the 2 uA row (0.51 V of rise at ss_hot against 0.89 V of headroom, tia_op), and errors_2u holds at ss_hot (chips2u). The feedback capacitor went from 25 to 52 fF to keep the TIA's phase margin (see the design review).

We first looked at a larger tail in the difference amplifier and a degenerated TIA sink with its own filtered reference. By the table above each halves its own share, which would have brought the row to about 1.0 nA at ff_hot, so both would have been needed. Raising R_f alone does more.

## Attempts

| Attempt | Change | noise at ff_hot |
|---|---|---|
| First cut | | 1.123 nA (sign-off run, schematic) |
| 2 | R_f 270 kohm, 52 fF across it, first difference amplifier | 0.858 nA (noise at ff_hot, schematic); 0.719 nA at tt |
