# Level shift starved under IN

**Symptom.** The first level shift was an NMOS pair with a degeneration resistor between its sources and one NB sink under each source. With IN at 0.6 V and a 110 mV square wave, sense1 swung about 0.25 V up but barely 0.01 V down, cm1 dipped 60 mV on every rising edge, and the small-signal gain from IN to sense1 was 1.2 instead of 2 (tt, schematic).

**Cause.** IN rests at an NMOS gate-source voltage, so the pair sources sat near 0.1 V and the sinks ran in triode. The input-side source follows IN down by about 90 mV on a negative half-cycle, so that sink lost its current, and the tail current moved with the signal into the common-mode diode.

**Fix.** The pair is now a multi-tanh doublet (two pairs with 3.7:1 widths and crossed drains) without a resistor between the sources. Each tail sits one gate-source voltage under the higher gate, so it stays near 0.13 V whichever way IN moves. The loop moves the threshold through the reference gate vr1 instead of through a current at the output, so the doublet stays centred on the waveform. At tt sense1 now swings 0.33 to 0.68 V for 110 mV at IN, and postamp_gain reads 1.79 at 500 kHz.
