# Bias filter corner a thousand times too high

**Symptom.** tia_noise at tt showed 0.54 nA at the TIA input from the bias block alone, while the comment on the NB filter claimed a 1.6 kHz pole (schematic).

**Cause.** 120 kohm of res_high_po with 0.8 pF is a 1.6 MHz pole, not 1.6 kHz, so the noise of the bias diode and the bench source reached every mirror almost unfiltered.

**Fix.** The filter is now 560 kohm with 2 pF, a 140 kHz pole, and the comment says so. tia_noise at tt gives 0.39 nA from the bias block. That share is common to both TIAs, so the difference amplifier rejects it. A lower corner needs a resistor too large for poly and is left for the noise work.
