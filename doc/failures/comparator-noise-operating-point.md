# Comparator noise taken at the wrong operating point

**Symptom.** A first comparator_noise deck held decide at half the supply by a DC servo on INP. At ff_hot the gain from INP to first came out at 0.96 and the referred noise at 0.81 to 1.99 mV rms, against about 0.2 mV at tt (schematic).

**Cause.** With decide and CHIP near the inverter threshold both steering switches conduct, and their current changes steeply with the gate voltage, so the hysteresis loop itself had a loop gain far above one. The .ac gain then describes the regenerating loop, not the amplifier that the noise passes through.

**Fix.** The servo now holds first near 0.2 V, below the second stage's threshold, so the input sits at the upper trip point with the hysteresis current steady on one side. comparator_noise gives 0.21 to 0.27 mV rms over the five corners, with a gain of 34 to 45 to first (schematic).
