# No operating point for a narrow, long nfet at ss

**Symptom.** A deck with nothing but the bias block and nfet_01v8 of W 0.42 at L 20 from NB had no operating point at ss_cold and ss_hot, and every node read nan. The same devices at W 0.5 solved (`signoff sim` of a scratch deck at all five corners).

**Cause.** Not found. The kit has model bins down to W 0.42 at L 20 and above, and the failure follows the ss corner of that bin.

**Fix.** Long, narrow devices are drawn at W 0.5 and at most L 20 a segment, in series where they must be longer, as the ambient OTA's slow tail is. A pfet of W 0.5 at L 40 had no model in the deck that signoff assembles either.
