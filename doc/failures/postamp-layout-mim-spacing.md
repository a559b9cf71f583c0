# MIM plates against the next capacitor's bottom plate

**Symptom.** Magic's full DRC (style drc(full), run on the written GDS while drawing) of the first postamp GDS flagged 6,475 boxes of capm.11 (a MIM plate at least 1.34 um from unrelated metal3), along every pair of neighbouring capacitors, and once those were apart, 4 more at the tallest capacitors under the first channel. The kit's generator draws a MIM of at most 30 um a side (its wmax and lmax), so the schematic's 31.5 and 56 um squares could not be drawn as one device each.

**Cause.** The capacitors stood 0.5 um apart, like the transistors, but the generator's bottom plate of metal3 reaches 1.86 um beyond the plate on its contact side, so the next capacitor's plate was within 0.7 um of it. The first channel's tracks started 1.2 um above the row, 1.23 um from the plate of the 27.9 um units.

**Fix.** Each capacitor takes 1 um more room than its outline, and every channel starts 1.5 um from its row. The 2 pF capacitors are two units of 22.2 um and the 6.3 pF one four units of 27.9 um, written with m in the schematic, and LVS merges the parallel units. Magic's DRC then reports no error.
