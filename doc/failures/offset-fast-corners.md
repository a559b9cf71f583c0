# Residual offset at the fast corners

**Symptom.** The offset row takes its 30 mismatch samples at tt alone, where they read 1.25 nA at 3 sigma. The model bench takes the same 30 seeds at every corner, and at ff_hot they read 3.55 nA, over the specification's 3 nA (2.73 nA at ff_cold, 1.19 to 1.92 nA at the slow corners). With that offset the model's BER at 20 nA is 10^-8.64 at ff_hot and 10^-9.95 at ff_cold, against 10^-10 (sign-off run, postamp extracted).

**Cause.** The offset is referred to the input by the chain's 500 kHz transimpedance to each sensed node. At ff_hot the transimpedance to gout1 is 18 Mohm against 42 Mohm at tt, because the gain of G1b and G1c falls. G1b and G1c are not copied by loop 1's replica, so their mismatch and their set-point error stand at gout1 unreduced. Without mismatch gout1 already sits 11.7 mV off setp1 at ff_hot, and in most samples gout1 is the worst node, with the samples' mean at +0.62 nA. The spread at 3 sigma is 2.92 nA at ff_hot against 1.16 nA at tt.

**Attempts.** A larger gain in the difference amplifier refers every postamp offset to a smaller input current, and the difference amplifier is not drawn yet. Every attempt was run with `signoff sim` in a copy of the project (postamp extracted, difference amplifier as schematic).

1. XR1 from 182 to 273 kohm and XC3 from 8.8 to 7.2 um square, so the bandwidth holds: gain 9.4 at tt against 6.9, 2.07 MHz. At ff_hot the offset read 2.68 nA and the BER 10^-12.7, at ff_cold 2.05 nA and 10^-13.8. noise read 0.79 nA at ff_hot and the loop margins held. settle_2u at ff_hot gave no figure, though, because ctl1 still moved 7.8 mV in one pattern period at 151 us (139.1 us before).
2. XR1 at 218 kohm (gain 1.2 times): the BER at ff_hot read 10^-10.45, the offset 3.13 nA, and settle_2u at ff_hot still gave no figure (5.6 mV at 151 us).
3. In the postamp instead, each diode of G1b and G1c split into W 1.61 at L 2 and W 1.4 at L 1, so that they hold the same squares at L 1 and at L 2 as G1a and its replica and their set-points should follow setp1 at every corner. The layout script drew it clean (DRC and LVS in signoff/postamp.toml). At ff_hot, though, gout1 still sat 11.1 mV off setp1 without mismatch, while the transimpedance to gout1 fell from 18.1 to 13.9 Mohm and that to OUT from 180 to 138 Mohm. The offset read 4.02 nA and the BER 10^-5.4 (10^-5.96 at ff_cold). So the set-point error of gout1 does not come from the diodes' length alone.

**Fix.** None yet, and both blocks are unchanged. The offset at every corner is now a row of our own (offset_corners), and it and ber_model stand in signoff/pending. A gain that settles at 2 uA needs the drift of IN after power-up tamed first (see the note on loop 1 following the drift of IN). In the postamp, the worst-node figure at ff_hot switches between gout1 (mean +0.90 nA) and sense1 (mean -0.74 nA) from sample to sample, so its spread about the mean is wider than either node's own (1.89 and 0.57 nA at 3 sigma). A gout1 that sits on setp1 at every corner without losing G1's gain would narrow it most.
