# Comparator input pair out of headroom at high REF

**Symptom.** With REF expected as high as 0.65 V, the PMOS pair (W 20 um, L 0.5 um, body at VDD) left no room for its tail at ss, 0 C and 1.62 V. Its source sat 1.0 to 1.12 V above the gate at 0.5 uA a side, so the tail node would reach the supply before the pair trips (device operating points from the schematic, comparator_tran decks at REF 0.5 V).

**Cause.** pfet_01v8 has a threshold near 1 V once the body effect of a 0.5 V source-to-well voltage is added, and its subthreshold slope is poor (gm/I about 17.5 per volt, so n near 2.2), so a wider device buys only about 57 mV of gate-source voltage for each factor of e in current density.

**Fix.** The pair now sits in its own well tied to the tail, which takes about 0.15 V off its gate-source voltage. comparator_tran keeps its delays under 30 ns up to a REF of 0.5 V at ss_cold and reaches 31 ns at 0.55 V, where the tail unit current has begun to fall (schematic, runs at REF 0.5 and 0.55 V). Doubling the pair width gained only 35 mV of tail voltage and slowed the first stage, so it was not kept. A REF above about 0.55 V at ss_cold would need NMOS source followers ahead of the pair, and those lose their own sinks at low REF, so the postamp's REF at the slow cold corner is the figure to check.
