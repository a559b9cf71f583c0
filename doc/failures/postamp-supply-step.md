# Threshold step on a supply step

**Symptom.** With E returned to the diode nodes, supply_step reads 0 chip errors at tt but 1 at ss_cold (chip 303, just after VDD steps back down at 300 us, schematic). The chip's falling edge came 0.6 us late. The first chain lost 12 chips at tt in the same bench.

**Cause.** The bench's bias current source has 2 pF across it, so a step of VDD also pulls a short current spike out of IBIAS, and NB dips by about 1.5 mV for a few microseconds. The sink of ebase1 loses about 4% of its current, so ebase1 rises about 6 mV against VDD while the supply falls, and ctl1 rises with it through E. Loop 1 turns that into threshold at 2.9 V/V, and vr1 fell 14.8 mV for about 10 us in a deck of our own (postamp alone, 50 mV step with 1 us edges, ss_cold, schematic). At 20 nA the input swings about 14 mV at IN, so the threshold briefly sat beyond the signal. The error of ebase1 scales with the fractional change of its current times the drop across the copy of XV1RC plus one thermal voltage, and does not depend on the size of the copy.

**Fix.** Two changes together give 0 chip errors at every corner in the sign-off run (supply_step, schematic):

- NB's filter in the bias block has 10 pF instead of 2 pF (28 kHz instead of 140 kHz), so the dip is a fifth as deep. It also cuts the bias block's noise that reaches every mirror.
- E of each loop returns to a plain PMOS diode from VDD (2 uA for loop 1, 1.5 uA for loop 2) with no copy of XV1RC, and loop 1 is back at 0.56 V/V. The error of the return node is then the fractional change of its current times one thermal voltage, and the slope multiplies it by 0.56 instead of 2.9. The OTA's current flows through the diode, and a resistor in series would add to the ripple that this current leaves on ctl1.

The steep slope also cost noise. It multiplies every disturbance of ctl1 against VDD, the noise of E's return node among them, and at 2.9 V/V the noise row read 1.06 nA at ff_hot with the feedback through the shared bias lines removed (see the note on feedback from OUT through the shared bias lines).

**Tried first.** The two E diode sinks took NB through a 3 Mohm and 2 pF filter. The vr1 dip fell to 8.1 mV in the same deck, and supply_step read 0 chip errors at ss_cold and tt. The filter loads NB at power-up, however, so the whole bias came up later, and chips200n at ss_hot lost its settle_period_us figure (ctl1 still 13 mV off one period later at 151 us) and read pwd_pct 11.79. It was not kept.
