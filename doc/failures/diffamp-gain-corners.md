# Difference amplifier gain over corners

**Symptom.** With the tail mirrored from NB, diffamp_ac gave a differential gain of 6.94 at tt but 8.17 at ss_cold and 5.65 at ff_hot, outside the 6 to 8 of the receiver architecture (Budgets). Bandwidth and coupling corner stayed inside their windows at all five corners.

**Cause.** The gain is the pair transconductance times the poly load. At a fixed tail current the weak-inversion gm falls as 1/T, and the load follows the res corner. The slow corner pairs high resistance with the cold end and the fast corner pairs low resistance with the hot end, and there the two effects add.

**Fix.** The tail is now copied from a local beta multiplier whose current is n kT/q ln 8 over a res_high_po resistor, which turns gm times the load into a ratio. diffamp_ac now gives 6.74 to 7.13 over the five corners. A first version started the cell with a constant 30 nA trickle from PB into its diode, and the trickle's own mismatch went straight into the tail (gain 6.66 to 7.83 over ten fixed-seed mismatch samples at tt). A start-up that switches off once the cell runs, together with larger mirror devices, brought that to 6.74 to 7.49. The supply current now follows the tail, 4.68 uA at tt and 5.72 uA at ff_hot.

Every figure here is from the schematic, from the block bench named beside it.
