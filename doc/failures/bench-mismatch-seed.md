# One mismatch sample thirty times in the model bench

**Symptom.** The model bench's first run at tt printed mismatch_3sigma_na = 0.9629, the offset of the offset row's first sample alone. All 30 of its samples had read 0.9629 nA (`signoff sim signoff/downlink.toml model --corner tt`, postamp extracted).

**Cause.** Each sample's deck included signoff's header, which sets `.option seed=1`, and then set its own seed in a second `.option` line. ngspice warned about two seed options and kept the first, so every sample drew the same mismatch.

**Fix.** The bench writes the header into each sample's deck with the mismatch switch on and the header's own seed replaced, and it fails when the header has no single switch and seed to set. Its 30 samples at tt now equal the offset row's, sample by sample (0.9629, 0.1842, ... 0.3263 nA), and read 1.252 nA at 3 sigma, as the row does.
