# Slow rise of OUT with the drawn wire load

**Symptom.** With the postamp extracted, chips200n at tt read pwd_pct 16.2 against 15, where the schematic had read 9.8 (`signoff sim signoff/downlink.toml chips200n --corner tt`). Every high pulse of CHIP was short and every low pulse long, by 11.8% of a chip on average, with a scatter of about 4% either way.

**Cause.** The last stage had no low clamp, so OUT fell toward VSS on every low chip and had to rise about 0.5 V back over REF on the 0.54 uA of its PMOS sources, while it fell from 90 mV above REF on its input device. The extracted OUT carried about 60 fF of wire more than the schematic's estimate, which stretched the slow rise.

**Fix.** The last stage and its replica have a low clamp on vclamp_last, a copy of the clamp bias that hangs on pb_last, so OUT stays about 130 mV under REF. With it the schematic read pwd_pct 3.7 at tt and 6.2 at ss_cold. The clamp holds OUT in its linear range in the dark, though, and the comparator's tail then followed OUT into PB through the tail devices' gate-drain capacitance. postamp_loops on the schematic fell from 57.6 to 47.3 deg at ss_cold (loop 1), and an ideal PB for the comparator alone in the same bench brought it back to 57.7 deg. A four times larger capacitor on the comparator's PB low-pass gave 53.6 deg. The comparator now makes its own PMOS bias from NB, a copy of the bias block's PB branch (1 uA), and leaves PB unused. With both changes, F of loop 1 drawn smaller to allow for its wire (see the note on the wire load) and the postamp extracted, chips200n read pwd_pct 4.56 at tt and 7.22 at ss_cold, and postamp_loops 54.4, 53.0 and 59.8 deg at tt, ss_cold and ff_hot.
