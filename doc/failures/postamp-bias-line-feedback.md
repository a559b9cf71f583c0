# Feedback from OUT through the shared bias lines

**Symptom.** Once the postamp ended at a linear last stage, the noise row read 1.02 to 3.28 nA rms against 1 nA (sign-off run on the schematic, worst at ss_cold). The transimpedance from the input to sense1 at 500 kHz had fallen from 2.8 to 0.8 Mohm at ss_cold and to 1.7 Mohm at ff_hot, and an .ac sweep of the noise bench's circuit showed the gain to sense1 peaking 8 times above its 500 kHz value near 20 kHz at ss_cold, with a dip near 400 kHz. The front end alone (TIAs and difference amplifier) was flat there. The noise row divides by the 500 kHz transimpedance, so the peak inflated it.

**Cause.** OUT now rests at its threshold with the whole chain's gain, about 200 Mohm from the input, where the first chain's output stage rested at a rail with none. Three paths carried OUT back into nodes that the earlier stages share:

- the low clamps of the last stage and its replica, which hang on vclamp like every other clamp;
- the gate-drain capacitance of the last stage's PMOS sources (W 16 um) on PB;
- the comparator's tail, which follows OUT, through the gate-drain capacitance of its nine PB-gated tail devices.

PB sets the LS1 loads, so a few millivolts on PB move sense1 as much as the signal does, and the loop around the whole chain peaked its response.

**Fix.** The last stage and its replica have no low clamp. They and the comparator take PB through their own low-pass (1 Mohm of res_high_po and 6.3 pF of MIM, 25 kHz). With these the noise row reads 0.50 to 0.77 nA over the five corners and the transimpedance to sense1 at 500 kHz is back to 2.9 Mohm at ff_hot (noise and offset benches on the schematic, before the sign-off run).

The last stage and its replica have since left PB altogether and take their gate bias from their own copy of the bias mirror, because the capacitor of their low-pass held PB up at power-up (see Power-up of PB in the note on loop 1 following the drift of IN at 200 nA). OUT's feedback then reaches only that copy, and the noise row reads 0.54 to 0.86 nA over the five corners, worst at ff_hot (noise bench, schematic). The comparator keeps its low-pass. The last stage now has a low clamp on a clamp bias of its own, and the comparator makes its own PMOS bias from NB behind a low-pass (see the note on the slow rise of OUT).

## Attempts

| Attempt | Change | noise row, worst corner (schematic) |
|---|---|---|
| 1 | last stage with clamps on vclamp | 3.28 nA at ss_cold (sign-off run) |
| 2 | clamps removed from the last stage and its replica | 1.08 nA at ff_hot, 0.60 at ss_cold |
| 3 | as 2, last stage PMOS sources 2/1.5 um instead of 16/12 | 4.68 nA at ss_cold, the loop's phase moved |
| 4 | as 2, comparator on a low-passed PB | 0.94 nA at ff_hot |
| 5 | as 4, last stage and replica on a low-passed PB too | 0.77 nA at ff_hot |
