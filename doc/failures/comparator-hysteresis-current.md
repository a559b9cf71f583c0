# Hysteresis three times too large

**Symptom.** The first steered-current version gave 80 to 98 mV of hysteresis over the five corners instead of about 30 mV, and its rise delay reached 100 ns (schematic, comparator_tran).

**Cause.** The hysteresis source was W 1 um, L 2 um beside a tail of W 8 um, L 2 um, both at PB. At W 1 um narrow-width effects raise the current per width, so it carried 0.34 uA rather than an eighth of the tail. The larger current also ate most of the 50 mV overdrive.

**Fix.** The tail is now eight units of W 2 um, L 4 um and the hysteresis source is a ninth unit, so only their count sets the ratio. comparator_tran gives 27.4 to 32.9 mV over the five corners and 27.9 to 31.9 mV over 30 mismatch samples at tt (schematic).
